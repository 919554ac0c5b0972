# ALLUR

ALLUR is a UHF energy-harvesting front end in IHP SG13G2. It turns 900 MHz RF power into the start-up supply of a power-management chip: a four-stage Dickson rectifier of thick-oxide NMOS, whose thresholds are compensated by bias from a small auxiliary chain, charges a 10 pF store; a shunt clamp holds the output at 1.275 V or 1.80 V (range pin); a power-good detector with hysteresis watches the output; and a PMOS load switch hands the output to the load once power-good is high. Its headline figure is sensitivity, the lowest available power at 900 MHz that holds 1.0 V into 10 uA.

```
 50 ohm     L-match (bench)          ALLUR
 source ---[ L, Q=30 ]--+-- rf --+--> allur_rect ---------+---- vout ---[allur_switch]--- vload --> load
          (with one C)  |        |     ^ b1..b5 (bias)    |      |             ^      |
                       gnd       +--> allur_aux ----------+   allur_divider     |      hys (to divider)
                                                          |   tap t12 t18       | pg
                                 vref, nbias, pbias ----> allur_clamp (OTA + shunt to gnds)
                                 vref, nbias -----------> allur_pgdet (comparator, output stage) --> pg
                              ibias --> allur_bias --> nbias, pbias
```

## Results

Every figure below comes from transistor-level simulation in the CI run of `signoff run signoff/allur.toml` on 2026-12-23 at commit f420b3e (its table in `runs/ci-f420b3e/`). The rectifier is drawn (`layout/rect.py`, picture below), and every bench that holds it (steady, start, clamp, surge, drop and sens) runs on its extracted netlist, so out_8dbm, eff_6dbm, out_6dbm_20ua, eff_6dbm_all, sensitivity, pg_time, the start rows and the clamp, surge and drop rows are extracted figures; the other blocks run on their schematics with estimated wire loads. The worst value over the row's corners and conditions is given. Rows marked pending are on the open list, `signoff/pending`, with their reasons.

| Row | Limit | Worst value | Where (corner and condition) | From | Status |
|---|---|---|---|---|---|
| out_8dbm | at least 1 V | 1.1266 V | slow_cold iload=1e-05 pin_dbm=-8 | extracted rectifier | met |
| eff_6dbm | at least 8 % | 12.722 % | tt iload=2e-05 pin_dbm=-6 | extracted rectifier | met |
| out_6dbm_20ua | at least 1 V | 1.2641 V | tt iload=2e-05 pin_dbm=-6 | extracted rectifier | met |
| eff_6dbm_all | at least 8 % | 11.682 % | fast_hot iload=2e-05 pin_dbm=-6 | extracted rectifier | met (stretch) |
| sensitivity | at most -12 dBm | -10 dBm | tt | extracted rectifier | missed (stretch) |
| clamp12 | at most 1.45 V | 1.2853 V | slow_cold pin_dbm=10 range18=0 | extracted rectifier | met |
| clamp18 | at most 2.05 V | 1.8078 V | fast_hot pin_dbm=10 range18=1 | extracted rectifier | met |
| shunt_leak | at most 0.5 uA | 0.0066343 uA | fast_hot range18=0 vout_dc=1.1 | schematic | met |
| pm_light | at least 45 deg | 70.25 deg | fast_hot ishunt=1e-06 range18=0 | schematic | met |
| pm_full | at least 45 deg | 98.258 deg | fast_hot ishunt=0.005 range18=0 | schematic | met |
| pg_rise | at least 0.8, at most 1.05 V | 0.93499 V | slow_cold range18=0 | schematic | met |
| pg_hyst | at least 0.05 V | 0.079999 V | slow_cold range18=0 | schematic | met |
| pg_rise_mc | at least 0.8, at most 1.05 V | 0.94999 V | tt temp=-40 sample 29 | schematic | met |
| pg_hyst_mc | at least 0.05 V | 0.079999 V | tt temp=-40 sample 7 | schematic | met |
| pg_time | at most 1 us | 0.96002 us | slow_cold pin_dbm=-6 | extracted rectifier | met |
| start_8dbm_time | at most 2 us | 1.1181 us | tt pin_dbm=-8 | extracted rectifier | met |
| start_8dbm_hold | at least 1 V | 1.2663 V | tt pin_dbm=-8 | extracted rectifier | met |
| start_6dbm_hold | at least 1 V | 1.2571 V | slow_cold pin_dbm=-6 | extracted rectifier | met |
| iq | at most 2 uA | 1.08 uA | tt range18=0 vout_dc=1.0 | schematic | met |
| model_agree | at most 50 mV | not measured | | | pending |
| pg_hold18 | at least 0.9 of vout | 0.99906 of vout | slow_cold range18=1 | schematic | met |
| pg_hold18_mc | at least 0.9 of vout | 0.99913 of vout | tt range18=1 temp=-40 sample 23 | schematic | met |
| surge_vout | at most 3.3 V | 1.9611 V | tt from_dbm=-8 range18=1 tedge=1e-06 | extracted rectifier | met |
| surge_thick | at most 3.3 V | 3.4272 V | fast_hot from_dbm=-99 range18=1 tedge=1e-08 | extracted rectifier | pending |
| surge_thin_vgs | at most 1.65 V | 2.741 V | slow_cold from_dbm=-99 range18=1 tedge=1e-08 | extracted rectifier | pending |
| surge_thin_vds | at most 2.0 V | 2.7924 V | fast_hot from_dbm=-99 range18=0 tedge=1e-08 | extracted rectifier | pending |
| drop_pg | at least 0.8 V | 1.0395 V | slow_cold range18=0 | extracted rectifier | met |
| steady_settled_8dbm | at most 5 mV | 3.353 mV | slow_cold iload=1e-05 pin_dbm=-8 | extracted rectifier | met |
| steady_settled_6dbm | at most 5 mV | 2.965 mV | slow_cold iload=2e-05 pin_dbm=-6 | extracted rectifier | met |
| steady_preset_8dbm | at most 20 mV | 1.378 mV | fast_hot iload=1e-05 pin_dbm=-8 | extracted rectifier | met |
| steady_preset_6dbm | at most 20 mV | 2.566 mV | fast_hot iload=2e-05 pin_dbm=-6 | extracted rectifier | met |
| clamp_settled | at most 5 mV | 2.855 mV | fast_hot pin_dbm=10 range18=1 | extracted rectifier | met |
| clamp_preset | at most 20 mV | 1.5862 mV | fast_hot pin_dbm=10 range18=0 | extracted rectifier | met |
| clamp_thick | at most 3.3 V | 3.3462 V | slow_cold pin_dbm=10 range18=1 | extracted rectifier | pending |
| clamp_thin_vgs | at most 1.65 V | 1.237 V | slow_cold pin_dbm=10 range18=0 | extracted rectifier | met |
| clamp_thin_vds | at most 2.0 V | 1.6197 V | tt pin_dbm=10 range18=0 | extracted rectifier | met |
| clamp_replica | at most 250 nA | 1283.8 nA | tt pin_dbm=10 range18=0 | extracted rectifier | pending |
| start_settled_8dbm | at most 5 mV | 0.542 mV | tt pin_dbm=-8 | extracted rectifier | met |
| start_settled_6dbm | at most 5 mV | 1.917 mV | tt pin_dbm=-6 | extracted rectifier | met |
| start_peak_8dbm | at most 1.45 V | 1.3128 V | tt pin_dbm=-8 | extracted rectifier | met |
| start_peak_6dbm | at most 1.45 V | 1.3479 V | tt pin_dbm=-6 | extracted rectifier | met |
| drop_vout | at least 0.885 V | 1.0371 V | slow_cold range18=0 | extracted rectifier | met |
| drop_settled | at most 5 mV | 4.425 mV | tt range18=1 | extracted rectifier | met |
| drop_from_settled | at most 5 mV | 3.176 mV | slow_cold range18=0 | extracted rectifier | met |
| drop_preset | at most 20 mV | 1.997 mV | fast_hot range18=1 | extracted rectifier | met |
| surge_preset | at most 20 mV | 0.2012 mV | fast_hot from_dbm=-8 range18=0 tedge=1e-08 | extracted rectifier | met |

The run of `signoff/allur.toml` ends in SIGNOFF OPEN: every row of the specification that has a bench is met, and what fails is on the open list. The open rows are the model's agreement (no model yet), the surge device rows on a 10 ns edge (every 1 us ramp case is met: the limiter needs 6 to 8 ns to close, and the pin swings to about 2 V first), the top rectifier transistor's gate-to-bulk voltage at +10 dBm in the 1.8 V range at slow_cold (3.35 V against 3.3 V), and the replica currents at +10 dBm in the 1.2 V range (1.21 to 1.28 uA against 250 nA). The surge, clamp device and replica rows are the project's own budgets (3.3 V across any thick-oxide device, 1.65 V of VGS and 2.0 V of VDS on thin oxide, and the replica current that keeps each odd transistor's reverse current under 0.5 uA). Sensitivity, a stretch row, reads -10 dBm at tt (the lowest power of the search that held 1.0 V settled). The run of `signoff/allur_rect.toml` ends in SIGNOFF PASS: drc, lvs, extraction, the output row at tt, slow_cold and fast_hot, and the planted missing via, which lvs catches.

Each steady figure (steady, start and clamp benches) is read over the last 0.5 us of a run that goes on, 0.5 us at a time, until the figure moves less than 3 mV over 0.4 us and the clamp gate less than 10 mV, up to a cap (10 us for steady, 8 us for start, 5 us for clamp). The bench prints the drift and where it stopped (settle_us), and project rows hold the drift to 5 mV at every corner. The store and the main chain's DC nodes are preset at the operating point, and no bench element touches an inner node.

![Layout of allur_rect](doc/img/allur_rect_layout.png)

allur_rect as drawn: 137.7 by 92.7 um, with its own configuration `signoff/allur_rect.toml` (drc, lvs, extraction, one output row at three corners, and a planted missing via that lvs must catch).

## Start-up

![Start-up at -8 dBm](doc/img/start_8dbm.png)

From an empty 10 pF store at -8 dBm (typical corner, 10 uA behind the switch), vout passes the rising threshold of 0.93 V at about 0.9 us, power-good rises at 1.12 us and the load switch closes, and vout then climbs with the load connected to about 1.31 V at 3.6 us, where the clamp's boost brings the shunt gate up and vout settles at its level, 1.27 V, by 4 us; the run stops at 5 us, once vload and the clamp gate have stopped moving (run of commit e1a61a9). `make start` draws this plot from the start bench.

## Getting started

```
make start    # start-up at -8 dBm, typical corner; writes doc/img/start_8dbm.png
make test     # unit tests, the rectifier's GDS, then `signoff run` on each configuration in signoff/
make crossings JOBS=3  # each block's shortest bench at six corner crossings, into runs/crossings/
```

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which comes with the machine and judges every bench against the locked limits in `signoff/allur.limits.toml`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, which CI prints. `.ci/run` installs what is missing and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top cell `allur` |
| `benches/` | ngspice testbenches, and the bench-side source, L-match and loads in `rf_source.sp` |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `tools/` | input impedance, sensitivity, device voltages, start-up plot and CPU time, with tests in `tests/` |
| `layout/` | `rect.py`, which draws allur_rect with klayout.db and the kit's PCells, and `png.py` for its picture (`make layout`, `make layout-png`) |
| `runs/` | recorded runs outside CI, each with the command that made it (`runs/README.md`) |
| `doc/` | architecture, design review, design failures and plots |

## CPU time

The CI run of 2026-12-23 (commit f420b3e, clean clone, empty HOME) took 33.5 minutes on 8 cores and 236.8 CPU-minutes in all (234.5 user, 2.4 system), as `time` reported for `.ci/run`. That is over the 30 minute aim, and 43 CPU-minutes more than the run before the rectifier was drawn (193.5); see below. Per bench, ngspice's own analysis time (its `rusage time`, summed over the runs by `make cputime`) was:

| Bench | ngspice runs | analysis time (min) |
|---|---|---|
| clamp | 6 | 34.6 |
| drop | 6 | 29.2 |
| idle | 4 | 0.3 |
| loop | 12 | 0.2 |
| pg | 166 | 12.8 |
| sens | 4 | 50.6 |
| start | 4 | 22.5 |
| steady | 6 | 51.3 |
| surge | 24 | 51.7 |
| all | 232 | 253.2 |

The analysis times add up to more than the CPU total because ngspice measures them as elapsed time while the runs share the cores. The pg bench (fine steps only across the limits) and the surge bench (runs end 0.4 us after the edge) are shorter than before, and drop is about the same. The steady, clamp and sensitivity runs grew: the extracted rectifier costs time on every 900 MHz run, and the steady and clamp benches now run until settled, which at slow_cold means up to 10 us of steady run at -8 dBm. The sensitivity command's points still run a fixed 6 us each. The allur_rect configuration adds about 1.5 minutes.
