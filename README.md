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

Every figure below comes from transistor-level simulation of the schematic, with estimated wire loads, in the CI run of `signoff run signoff/allur.toml` on 2026-12-23, at commit 2956560. The rectifier is not drawn yet, so the rows that the specification asks of the extracted rectifier run on its schematic too. The worst value over the row's corners and conditions is given. Rows marked pending are on the open list, `signoff/pending`, with their reasons.

| Row | Limit | Worst value | Where (corner and condition) | From | Status |
|---|---|---|---|---|---|
| out_8dbm | at least 1 V | 1.161 V | fast_hot iload=1e-05 pin_dbm=-8 | schematic | met |
| eff_6dbm | at least 8 % | 13.72 % | tt iload=2e-05 pin_dbm=-6 | schematic | met |
| out_6dbm_20ua | at least 1 V | 1.313 V | tt iload=2e-05 pin_dbm=-6 | schematic | met |
| eff_6dbm_all | at least 8 % | 10.25 % | fast_hot iload=2e-05 pin_dbm=-6 | schematic | met (stretch) |
| sensitivity | at most -12 dBm | -10.13 dBm | tt | schematic | missed (stretch) |
| clamp12 | at most 1.45 V | 1.308 V | fast_hot pin_dbm=10 range18=0 | schematic | met |
| clamp18 | at most 2.05 V | 1.84 V | fast_hot pin_dbm=10 range18=1 | schematic | met |
| shunt_leak | at most 0.5 uA | 0.02755 uA | fast_hot range18=0 vout_dc=1.1 | schematic | met |
| pm_light | at least 45 deg | 75.67 deg | fast_hot ishunt=1e-06 range18=0 | schematic | met |
| pm_full | at least 45 deg | 88.87 deg | fast_hot ishunt=0.005 range18=0 | schematic | met |
| pg_rise | at least 0.8 V, at most 1.05 V | 0.935 V | slow_cold range18=0 | schematic | met |
| pg_hyst | at least 0.05 V | 0.08 V | slow_cold range18=0 | schematic | met |
| pg_rise_mc | at least 0.8 V, at most 1.05 V | 0.955 V | tt temp=-40 sample 15 | schematic | met |
| pg_hyst_mc | at least 0.05 V | 0.08 V | tt temp=-40 sample 14 | schematic | met |
| pg_time | at most 1 us | 0.7712 us | slow_cold pin_dbm=-6 | schematic | met |
| start_8dbm_time | at most 2 us | 0.9762 us | tt pin_dbm=-8 | schematic | met |
| start_8dbm_hold | at least 1 V | 1.276 V | tt pin_dbm=-8 | schematic | met |
| start_6dbm_hold | at least 1 V | 1.103 V | fast_hot pin_dbm=-6 | schematic | met |
| iq | at most 2 uA | 0.8612 uA | tt range18=0 vout_dc=1.0 | schematic | met |
| model_agree | at most 50 mV | not measured | | | pending |
| pg_hold18 | at least 0.9 of vout | 0.999 of vout | slow_cold range18=1 | schematic | met |
| pg_hold18_mc | at least 0.9 of vout | 0.9992 of vout | tt range18=1 temp=-40 sample 16 | schematic | met |
| surge_vout | at most 3.3 V | 3.837 V | slow_cold from_dbm=-8 range18=1 tedge=1e-08 | schematic | pending |
| surge_thick | at most 3.3 V | 5.946 V | slow_cold from_dbm=-8 range18=1 tedge=1e-08 | schematic | pending |
| surge_thin_vgs | at most 1.65 V | 2.586 V | slow_cold from_dbm=-8 range18=1 tedge=1e-08 | schematic | pending |
| surge_thin_vds | at most 2 V | 3.169 V | slow_cold from_dbm=-8 range18=1 tedge=1e-08 | schematic | pending |
| drop_pg | at least 0.8 V | 0.8687 V | slow_cold range18=0 | schematic | met |

The run ends in SIGNOFF OPEN: every binding row that has a bench is met, and what fails is on the open list. The surge rows are the project's own device-voltage budget (3.3 V across any thick-oxide device, 1.65 V of VGS and 2.0 V of VDS on thin oxide, and 3.3 V peak on vout). The device-voltage rows are missed at every corner and the peak at tt and slow_cold, mostly in the rectifier's top stage and the thin-oxide auxiliary chain at +10 dBm. The model, the rectifier layout and the planted faults are not built yet.

The steady bench averages 2.5 to 3 us after a start with only the store and the main chain preset. At tt and -8 dBm the clamp has not closed by then (vload 1.36 V against the 1.275 V clamp level), so output and efficiency read above their clamped values there. The clamped output still holds every output row, and the window is on the open list.

## Start-up

![Start-up at -8 dBm](doc/img/start_8dbm.png)

From an empty 10 pF store at -8 dBm (typical corner, 10 uA behind the switch), vout passes the rising threshold of 0.93 V, power-good rises about 0.1 us later and the load switch closes (at 0.98 us), and vout then climbs on to the clamp level of 1.275 V with the load connected. `make start` draws this plot from the start bench.

## Getting started

```
make start    # start-up at -8 dBm, typical corner; writes doc/img/start_8dbm.png
make test     # unit tests, then `signoff run` on each configuration in signoff/
```

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which comes with the machine and judges every bench against the locked limits in `signoff/allur.limits.toml`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, which CI prints. `.ci/run` installs what is missing and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top cell `allur` |
| `benches/` | ngspice testbenches, and the bench-side source, L-match and loads in `rf_source.sp` |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `tools/` | input impedance, sensitivity, device voltages, start-up plot and CPU time, with tests in `tests/` |
| `doc/` | architecture, design review, design failures and plots |

## CPU time

The CI run of 2026-12-23 (commit 2956560) took 26.3 minutes on 8 cores and 193.5 CPU-minutes in all, as `time` reported for `.ci/run`. Per bench, ngspice's own analysis time (its `rusage time`, summed over the runs by `make cputime`) was:

| Bench | ngspice runs | analysis time (min) |
|---|---|---|
| clamp | 6 | 21.3 |
| drop | 6 | 34.0 |
| idle | 4 | 0.2 |
| loop | 12 | 0.1 |
| pg | 166 | 19.6 |
| sens | 4 | 17.0 |
| start | 4 | 17.7 |
| steady | 6 | 28.2 |
| surge | 24 | 71.2 |
| all | 232 | 209.3 |

The analysis times add up to a little more than the CPU total because ngspice measures them as elapsed time, and the runs shared the cores with a few others for part of the run. The surge and drop benches are the long ones: 24 and 6 runs of several microseconds of 900 MHz transient on the whole circuit.
