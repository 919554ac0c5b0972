# Start-up from the RF-off operating point

The start bench begins its transient at the operating point with the RF off and vref (0.6 V) and ibias (50 nA) on, the chip's state before power arrives. Before commit a52f40e it ran under `uic` with every node at 0 V, where pg_time read 0.826 us at slow_cold (CI run of 5849e2b).

The tables label every figure with the rows of the bench, whatever power or case the run was at, and `signoff sim` calls every figure "schematic"; the start and surge runs hold the extracted rectifier.

## Without the gate bleed (`rf-off/`)

On the clamp of commit a52f40e:

    signoff sim signoff/allur.toml start --corner slow_cold --at pin_dbm=-6 --out ...
    signoff sim signoff/allur.toml start --corner tt --at pin_dbm=-6 --at temp=-40 --out ...
    signoff sim benches/records.toml start --corner fs --at pin_dbm=-6 --at temp=-40 --out ...
    signoff sim signoff/allur.toml loop --corner fast_hot -j 2 --out ...

| Folder | Figure | What the run shows |
|---|---|---|
| `rf-off/slow_cold/` | pg_time 1.0908 us | misses the 1.0 us row |
| `rf-off/tt_-40/` | pg_time 1.0051 us | misses it at the mismatch rows' cold end |
| `rf-off/fs_-40/` | none | pg never rises: vout stands at 0.598 V at 3 us (vout_v 0.5958 V over the last 0.5 us), so the bench gives no figure; fs at -40 C is no corner of any row |
| `rf-off/loop_fast_hot/` | pm_light 71.2 deg | the loop at fast_hot, for the bleed variants below |

In the operating point the shunt gate sits at 0.192 V at slow_cold, 0.185 V at tt and -40 C and 0.195 V at fs and -40 C, with hys and vout under 0.2 mV and nbias at its diode level (0.673 V at slow_cold). The slow_cold start deck, with the shunt's return current saved and run to 1.6 us, gives power-good at 1.091 us, the gate at 0.609 V and hys at 0.461 V when vout passes 0.66 V, the gate's peak at 0.675 V (0.54 us), and 10.9 pC through the shunt before power-good, more than the 10 pF store holds at the 0.935 V rising threshold.

## Bleed on the gate alone (`gate-only/`)

Two 0.5u by 8u NMOS in series from the gate to gnd on nbias, without the sink on mir, in a scratch copy of the clamp: `signoff sim signoff/allur.toml loop --corner fast_hot -j 2`. pm_light at fast_hot in the 1.2 V range falls to 64.0 deg, because the OTA must hold an offset to supply the bleed. A single 0.5u by 16u device gave 63.9 deg in a run of another scratch copy, which is not kept.

## With the gate bleed (`bleed/`)

The clamp of commit c8c9ab5: two 0.5u by 8u in series on the gate and the same on mir. The runs other than `fs_-40/` were made on a working copy whose clamp differs from the committed one only in the names of the mir stack (XMC1, XMC2) and of the two middle nodes.

    signoff sim signoff/allur.toml start --corner tt,slow_cold,fast_hot --at pin_dbm=-6 -j 3     # start6/
    signoff sim signoff/allur.toml start --corner tt --at pin_dbm=-8                             # start8_tt/
    signoff sim signoff/allur.toml start --corner tt --at pin_dbm=-6 --at temp=-40               # tt_-40/
    signoff sim benches/records.toml start --corner fs --at pin_dbm=-6 --at temp=-40             # fs_-40/
    signoff sim signoff/allur.toml loop idle --corner tt,slow_cold,fast_hot -j 3                 # blocks/
    signoff sim signoff/allur.toml surge --corner slow_cold --at from_dbm=-8 --at range18=1 --at tedge=1e-8   # surge_sc_from-8_18/
    signoff sim signoff/allur.toml surge --corner slow_cold --at from_dbm=-99 --at range18=0 --at tedge=1e-8  # surge_sc_empty_12/
    signoff sim signoff/allur.toml surge --corner fast_hot --at from_dbm=-99 --at range18=1 --at tedge=1e-8   # surge_fh_empty_18/

| Run | Figure | Before the bleed |
|---|---|---|
| start at -6 dBm, slow_cold | pg_time 0.780 us | 1.091 us |
| start at -6 dBm, tt | pg_time 0.685 us | 0.648 us under uic (CI run of 5849e2b) |
| start at -6 dBm, fast_hot | pg_time 0.685 us | 0.648 us under uic (CI run of 5849e2b) |
| start at -6 dBm, tt and -40 C | pg_time 0.650 us | 1.005 us |
| start at -6 dBm, fs and -40 C | pg_time 0.625 us | no power-good |
| start at -8 dBm, tt | start_8dbm_time 0.990 us | 0.952 us under uic (CI run of 5849e2b) |
| loop, fast_hot, 1 uA, 1.2 V range | pm_light 71.0 deg | 71.2 deg |
| surge from -8 dBm, slow_cold, 1.8 V range, 10 ns | surge_thick 3.3211 V | 3.3218 V (CI run of 5849e2b) |
| surge onto an empty store, slow_cold, 1.2 V range, 10 ns | surge_thin_vgs 2.2666 V | 2.2675 V (same) |
| surge onto an empty store, fast_hot, 1.8 V range, 10 ns | surge_thin_vds 2.3245 V | 2.3265 V (same) |

Every start row holds in these runs, and idle and loop meet their rows at the three corners (`bleed/blocks/`). The start deck of the three -6 dBm runs, with the shunt's return current, nbias and the limiter's switch gate det saved and run to 1.6 us, gives before power-good:

| Corner | Gate at t = 0 | Gate peak | Charge through the shunt | nbias at t = 0, peak | det peak |
|---|---|---|---|---|---|
| slow_cold | -15 uV | 0.511 V | 0.03 pC | 0.673 V, 0.813 V | 0.774 V |
| tt | -4 uV | 0.421 V | 0.16 pC | 0.563 V, 0.715 V | 0.608 V |
| fast_hot | 0.14 mV | 0.338 V | 1.1 pC | 0.450 V, 0.602 V | 0.525 V |

The nbias peak is the bias kick (216 fF from vout) lifting a line that the reference has already settled. The same decks under uic, where nbias starts at 0 V, give power-good at 0.903 us (slow_cold), 0.699 us (tt) and 0.645 us (fast_hot), with nbias peaking at 0.714, 0.612 and 0.532 V and det at 0.482, 0.362 and 0.435 V.

## CPU time (`cpu/`)

The start bench of 87b4e21 against that of 26358d2, run side by side on one machine: 27.1 against 20.5 analysis-minutes for its four runs (`cpu/README.md`).
