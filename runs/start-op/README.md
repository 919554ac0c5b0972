# Start-up from the RF-off operating point

The start bench begins its transient at the operating point with the RF off and vref (0.6 V) and ibias (50 nA) on, the chip's state before power arrives. Before that it ran under `uic` with every node at 0 V, where pg_time read 0.826 us at slow_cold (CI run of 5849e2b).

## Before the gate bleed (`rf-off/`)

Commands, on the clamp of commit 26358d2 with the start bench of the next commit:

    signoff sim signoff/allur.toml start --corner slow_cold --at pin_dbm=-6 --out ...
    signoff sim signoff/allur.toml start --corner tt --at pin_dbm=-6 --at temp=-40 --out ...
    signoff sim benches/records.toml start --corner fs --at pin_dbm=-6 --at temp=-40 --out ...

| Folder | pg_time | What the run shows |
|---|---|---|
| `rf-off/slow_cold/` | 1.0908 us | misses the 1.0 us row |
| `rf-off/tt_-40/` | 1.0051 us | misses it at the mismatch rows' cold end |
| `rf-off/fs_-40/` | none | pg never rises: vout stands at 0.598 V at 3 us (vout_v 0.5958 V over the last 0.5 us), so the bench gives no figure; fs at -40 C is no corner of any row |

The tables label every figure with the start rows of both powers, whatever power the run was at. In the operating point the shunt gate sits at 0.192 V at slow_cold, 0.185 V at tt and -40 C and 0.195 V at fs and -40 C, with hys and vout under 0.2 mV and nbias at its diode level (0.673 V at slow_cold).

The start deck of the slow_cold run, with the shunt's return current and the gate saved and run to 1.6 us, gives power-good at 1.091 us, the gate's peak at 0.675 V (0.54 us) and 10.9 pC through the shunt before power-good, more than the 10 pF store holds at the 0.935 V rising threshold.
