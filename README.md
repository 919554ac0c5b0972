# ALLUR

ALLUR is a UHF energy-harvesting front end in IHP SG13G2. It turns 900 MHz RF power into the start-up supply of a power-management chip: a four-stage Dickson rectifier of thick-oxide NMOS, whose thresholds are compensated by bias from a small auxiliary chain, charges a 10 pF store; a shunt clamp holds the output at 1.275 V or 1.80 V (range pin), and at high power closes an RF limiter that detunes the input; a power-good detector with hysteresis watches the output; and a PMOS load switch hands the output to the load once power-good is high. Its headline figure is sensitivity, the lowest available power at 900 MHz that holds 1.0 V into 10 uA.

```
 50 ohm     L-match (bench)          ALLUR
 source ---[ L, Q=30 ]--+-- rf --+--> allur_rect ---------+---- vout ---[allur_switch]--- vload --> load
          (with one C)  |        |     ^ b1..b5 (bias)    |      |             ^      |
                       gnd       +--> allur_aux ----------+   allur_divider     |      hys (to divider)
                                 |                        |   tap t12 t18       | pg
                                 +--> allur_limit <--det-- allur_clamp (OTA + shunt to gnds)
                                        (detuner)           vref, nbias, pbias
                                 vref, nbias -----------> allur_pgdet (comparator, output stage) --> pg
                              ibias --> allur_bias --> nbias, pbias
```

## Results

Every figure below comes from the CI run of `signoff run signoff/allur.toml` on 2026-12-25 at commit 87b4e21 (its table in `runs/ci-87b4e21/`), on transistors except where the From column names the model. The rectifier is drawn (`layout/rect.py`, picture below), and every bench that holds it (steady, start, clamp, surge, drop and sens) runs on its extracted netlist; the other blocks run on their schematics with estimated wire loads. The worst value over the row's corners and conditions is given. The load named by iload is a resistor of 1.0 V over iload on vload (50 kohm for 20 uA), which at the clamp level draws about a quarter more than iload, so the efficiency figures are for that load. Rows marked pending are on the open list, `signoff/pending`, with their reasons.

| Row | Limit | Worst value | Where (corner and condition) | From | Status |
|---|---|---|---|---|---|
| out_8dbm | at least 1 V | 1.2466 V | fast_hot iload=1e-05 pin_dbm=-8 | extracted rectifier | met |
| eff_6dbm | at least 8 % | 12.708 % | tt iload=2e-05 pin_dbm=-6 | extracted rectifier | met |
| out_6dbm_20ua | at least 1 V | 1.2633 V | tt iload=2e-05 pin_dbm=-6 | extracted rectifier | met |
| eff_6dbm_all | at least 8 % | 12.461 % | fast_hot iload=2e-05 pin_dbm=-6 | extracted rectifier | met (stretch) |
| sensitivity | at most -12 dBm | -11.25 dBm | tt | extracted rectifier | missed (stretch) |
| clamp12 | at most 1.45 V | 1.2785 V | slow_cold pin_dbm=10 range18=0 | extracted rectifier | met |
| clamp18 | at most 2.05 V | 1.8031 V | slow_cold pin_dbm=10 range18=1 | extracted rectifier | met |
| shunt_leak | at most 0.5 uA | 0.0066417 uA | fast_hot range18=0 vout_dc=1.1 | schematic | met |
| pm_light | at least 45 deg | 71.003 deg | fast_hot ishunt=1e-06 range18=0 | schematic | met |
| pm_full | at least 45 deg | 98.234 deg | fast_hot ishunt=0.005 range18=0 | schematic | met |
| pg_rise | at least 0.8, at most 1.05 V | 0.93499 V | slow_cold range18=0 | schematic | met |
| pg_hyst | at least 0.05 V | 0.079999 V | slow_cold range18=0 | schematic | met |
| pg_rise_mc | at least 0.8, at most 1.05 V | 0.94999 V | tt temp=-40 sample 29 | schematic | met |
| pg_hyst_mc | at least 0.05 V | 0.079999 V | tt temp=-40 sample 7 | schematic | met |
| pg_time | at most 1 us | 0.7797 us | slow_cold pin_dbm=-6 | extracted rectifier | met |
| start_8dbm_time | at most 2 us | 0.99015 us | tt pin_dbm=-8 | extracted rectifier | met |
| start_8dbm_hold | at least 1 V | 1.2594 V | tt pin_dbm=-8 | extracted rectifier | met |
| start_6dbm_hold | at least 1 V | 1.258 V | slow_cold pin_dbm=-6 | extracted rectifier | met |
| iq | at most 2 uA | 1.0803 uA | tt range18=0 vout_dc=1.0 | schematic | met |
| model_agree | at most 50 mV | 3.9 mV | tt | model against extracted rectifier | met |
| pg_hold18 | at least 0.9 of vout | 0.99923 of vout | slow_cold range18=1 | schematic | met |
| pg_hold18_mc | at least 0.9 of vout | 0.99926 of vout | tt range18=1 temp=-40 sample 23 | schematic | met |
| surge_vout | at most 3.3 V | 2.03 V | tt from_dbm=-8 range18=1 tedge=1e-08 | extracted rectifier | met |
| surge_thick | at most 3.3 V | 3.3211 V | slow_cold from_dbm=-8 range18=1 tedge=1e-08 | extracted rectifier | pending |
| surge_thin_vgs | at most 1.65 V | 2.2666 V | slow_cold from_dbm=-99 range18=0 tedge=1e-08 | extracted rectifier | pending |
| surge_thin_vds | at most 2 V | 2.3245 V | fast_hot from_dbm=-99 range18=1 tedge=1e-08 | extracted rectifier | pending |
| drop_pg | at least 0.8 V | 1.0859 V | fast_hot range18=0 | extracted rectifier | met |
| steady_settled_8dbm | at most 5 mV | 2.572 mV | slow_cold iload=1e-05 pin_dbm=-8 | extracted rectifier | met |
| steady_settled_6dbm | at most 5 mV | 2.586 mV | slow_cold iload=2e-05 pin_dbm=-6 | extracted rectifier | met |
| steady_preset_8dbm | at most 20 mV | 1.386 mV | fast_hot iload=1e-05 pin_dbm=-8 | extracted rectifier | met |
| steady_preset_6dbm | at most 20 mV | 2.577 mV | fast_hot iload=2e-05 pin_dbm=-6 | extracted rectifier | met |
| steady_irev_8dbm | at most 0.5 uA | 0.25889 uA | fast_hot iload=1e-05 pin_dbm=-8 | extracted rectifier | met |
| steady_irev_6dbm | at most 0.5 uA | 0.30074 uA | tt iload=2e-05 pin_dbm=-6 | extracted rectifier | met |
| clamp_settled | at most 5 mV | 2.813 mV | fast_hot pin_dbm=10 range18=1 | extracted rectifier | met |
| clamp_preset | at most 20 mV | 2.762 mV | fast_hot pin_dbm=10 range18=0 | extracted rectifier | met |
| clamp_thick | at most 3.3 V | 3.0434 V | slow_cold pin_dbm=10 range18=1 | extracted rectifier | met |
| clamp_thin_vgs | at most 1.65 V | 1.1543 V | slow_cold pin_dbm=10 range18=1 | extracted rectifier | met |
| clamp_thin_vds | at most 2 V | 1.4999 V | slow_cold pin_dbm=10 range18=1 | extracted rectifier | met |
| clamp_replica | at most 250 nA | 218.14 nA | fast_hot pin_dbm=10 range18=1 | extracted rectifier | met |
| vref_load | at most 500 nA | 35.963 nA | fast_hot pin_dbm=10 range18=1 | extracted rectifier | met |
| start_settled_8dbm | at most 5 mV | 1.797 mV | tt pin_dbm=-8 | extracted rectifier | met |
| start_settled_6dbm | at most 5 mV | 2.72 mV | fast_hot pin_dbm=-6 | extracted rectifier | met |
| start_peak_8dbm | at most 1.45 V | 1.3308 V | tt pin_dbm=-8 | extracted rectifier | met |
| start_peak_6dbm | at most 1.45 V | 1.3631 V | tt pin_dbm=-6 | extracted rectifier | met |
| drop_vout | at least 0.885 V | 1.0856 V | fast_hot range18=0 | extracted rectifier | met |
| drop_settled | at most 5 mV | 2.339 mV | fast_hot range18=1 | extracted rectifier | met |
| drop_from_settled | at most 5 mV | 2.433 mV | tt range18=0 | extracted rectifier | met |
| drop_preset | at most 20 mV | 2.7608 mV | fast_hot range18=0 | extracted rectifier | met |
| surge_preset | at most 20 mV | 0.3526 mV | fast_hot from_dbm=-8 range18=0 tedge=1e-08 | extracted rectifier | met |
| model_settled | at most 5 mV | 2.84 mV | tt | model against extracted rectifier | met |
| model_low | at most 50 mV | 19.94 mV | tt | model against extracted rectifier | met |
| model_low_settled | at most 5 mV | 2.428 mV | tt | model against extracted rectifier | met |
| model_low_floor | at least 1 V | 1.0926 V | tt | model against extracted rectifier | met |
| model_low_below_clamp | at most 1.2 V | 1.0944 V | tt | model against extracted rectifier | met |
| rect_current_8dbm | at least 12 uA | 22.519 uA | tt | model fit on the extracted rectifier | met |
| model_sens | at most -10.75 dBm | -11.5 dBm | tt | model | met |

The run of `signoff/allur.toml` ends in SIGNOFF OPEN: every row of the specification that has a bench is met at every corner but the three surge device rows, which are on the open list. They miss on the 10 ns edge (the limiter's detector needs 6 to 8 ns to close the switch, and the pin swings to about 2 V first, over the thin-oxide auxiliary diodes), and surge_thick misses by 21 mV in one case, a step from -8 dBm at slow_cold in the 1.8 V range; every 1 us ramp case is met. The surge, clamp device and replica rows are the project's own budgets (3.3 V across any thick-oxide device, 1.65 V of VGS and 2.0 V of VDS on thin oxide, and the replica current that keeps each odd transistor's reverse current under 0.5 uA, which the steady_irev rows read at the transistors themselves), and vref_load holds the current returned into the reference to the plan's 0.5 uA. Sensitivity, a stretch row, reads -11.25 dBm at tt (1.0101 V into 10 uA with 0.19 mV of drift; -11.5 dBm gives 0.9744 V), against the specification's -12 dBm: it stands as the best figure, with its attempts in `doc/failures.md` (Sensitivity). At slow_cold and fast_hot it is -9.25 and -10.25 dBm (`runs/sens-corners/`, outside CI). The Verilog-A model (`model/allur.va`, `doc/model.md`), fitted from block runs at tt, agrees with the transistors within 3.9 mV from -8 to 0 dBm at 10 uA, where the clamp sets the output, and within 19.9 mV at the two points below the clamp level (model_low: 0.5 dB above the sensitivity into 10 uA, and about 1.1 V into 20 uA); its own sensitivity is -11.5 dBm. Both planted circuit faults are caught in the same run: the hysteresis switch on pg gives a negative or too small hysteresis (pg_hyst), and the even rectifier gates on the wrong bias node move the faulted fit's own sensitivity from -11.5 to -9.75 dBm (model_sens). signoff's values.csv labels every figure "schematic"; the From column above says which benches run on the extracted rectifier. The run of `signoff/allur_rect.toml` ends in SIGNOFF PASS: drc, lvs, extraction, the rectifier's output at -8 dBm at tt, slow_cold and fast_hot behind its own match (1.4230 V at fast_hot is the lowest, `runs/ci-87b4e21/allur_rect/`), and the planted missing via, which lvs catches. In the CI run of 5849e2b that bench still sat behind the product's match, which detunes the rectifier's pin alone, and allur_rect failed (doc/failures.md, Layout).

The design behind these figures: 20u rectifying transistors with 300 fF gate capacitors and 10u replicas, the odd gates on the replica's gate, b1 fed from the first auxiliary node through 300 kohm, and the bench's L-match solved at the sensitivity point (59.14 nH with Q = 30, 52.2 fF; `runs/match/`). Every row at higher power was rerun against that match, and none pulled apart from another, so the match was not traded between rows.

Each steady figure (steady, start and clamp benches) is read over the last 0.5 us of a run that goes on, 0.5 us at a time, until the figure moves less than 3 mV over 0.4 us and the clamp gate less than 10 mV, up to a cap (10 us for steady, 8 us for start, 5 us for clamp). The bench prints the drift and where it stopped (settle_us), and project rows hold the drift to 5 mV at every corner. The store and the main chain's DC nodes are preset at the operating point and checked 1 ns into the run, and no bench element touches an inner node. The sensitivity points and the model bench's transistor runs, which run at tt only, also preset the bias and top nodes near their settled heights, so that they settle in 1 to 3 us; the steady and start runs at every corner still build the bias chain from 0 V (`runs/settle/`). Started from the bias chain's DC state instead, the sensitivity point at -11.25 dBm reads 0.995 V at 20 us, still rising towards about 1.009 V (`runs/sens-empty/`).

![Layout of allur_rect](doc/img/allur_rect_layout.png)

allur_rect as drawn: 173.7 by 97.7 um, with its own configuration `signoff/allur_rect.toml` (drc, lvs, extraction, one output row at three corners, and a planted missing via that lvs must catch).

## Start-up

![Start-up at -8 dBm](doc/img/start_8dbm.png)

From an empty 10 pF store at -8 dBm (typical corner, 10 uA behind the switch), starting from the operating point with the RF off and the reference on, vout passes the rising threshold of 0.935 V at 0.86 us, power-good rises at 0.99 us and the load switch closes. vout then climbs with the load connected to 1.33 V at 2.2 us, where the clamp's boost brings the shunt gate up, and settles at its level, 1.26 V, by 2.5 us. The run stops at 3 us, once vload and the clamp gate have stopped moving (`make start` at commit c8c9ab5, which draws this plot from the start bench).

## No logic

ALLUR has no clocked or synthesised logic. It is the start-up supply, so at the moment it has to work nothing is powered to run a clock or hold a state, and every decision it makes (power-good, its hysteresis, the load switch, the limiter) is a comparator or a current threshold drawn as transistors. There is therefore no RTL, no OpenROAD flow and no logic fault. The planted faults are two in the circuit (`tests/faults/hys_switch.patch`, the hysteresis switch on pg instead of hys, which pg_hyst catches, and `tests/faults/rect_gate.patch`, the even rectifier gates on the wrong bias node, which the model's own sensitivity on the faulted fit (row model_sens) catches) and one in the layout (`tests/faults/layout_via.patch`, which lvs catches).

## Getting started

```
make start    # start-up at -8 dBm, typical corner; writes doc/img/start_8dbm.png
make test     # unit tests, the rectifier's GDS, then `signoff run` on each configuration in signoff/
make crossings JOBS=3  # each block's shortest bench at six corner crossings, into runs/crossings/
make datasheet        # the datasheet's sweeps into runs/datasheet/, then its tables and plots (hours)
```

The datasheet for integrators is [doc/datasheet.md](doc/datasheet.md), and the model's equations are in [doc/model.md](doc/model.md).

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which comes with the machine and judges every bench against the locked limits in `signoff/allur.limits.toml`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, which CI prints. `.ci/run` installs what is missing and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top cell `allur` |
| `benches/` | ngspice testbenches, and the bench-side source, L-match and loads in `rf_source.sp` |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `tools/` | input impedance, sensitivity, device voltages, start-up plot and CPU time, with tests in `tests/` |
| `model/` | the Verilog-A model `allur.va`, its fit from block runs (`fit.py`) and the model bench (`bench.py`); equations and parameters in `doc/model.md` |
| `layout/` | `rect.py`, which draws allur_rect with klayout.db and the kit's PCells, and `png.py` for its picture (`make layout`, `make layout-png`) |
| `runs/` | recorded runs outside CI, each with the command that made it (`runs/README.md`) |
| `doc/` | datasheet, model, architecture, design review, design failures and plots |

## CPU time

The CI run of 87b4e21 (2026-12-25, clean clone, empty HOME, 8 cores, nothing else running) took 44.8 minutes and 260.9 CPU-minutes (257.5 user, 3.4 system), as `time` reported for `.ci/run`. signoff's spec check took 32.8 minutes, the two planted circuit faults 10.0 minutes and the allur_rect configuration about 2 minutes. The run of 2b1f48f, before the start bench began from the RF-off operating point, had taken 31.9 minutes and 193.7 CPU-minutes on the machine of that day. Most of the rise came with the machine: the pg bench, whose circuit did not change, took 4.6 analysis-minutes against 3.3 in the run of 5849e2b, and the surge runs, which the change touches only through the nanoamp bleed, 64.1 against 45.3. The rest is the start bench. Run side by side on one machine, its four runs took 27.1 analysis-minutes against 20.5 for the start under uic, mostly at slow_cold, which now settles at 3.5 us instead of 3 us and costs 175 s per simulated microsecond instead of 102 s (`runs/start-op/cpu/`). A landing machine twice as slow would take about 90 minutes. Per bench, ngspice's own analysis time in the run of 87b4e21 (its `rusage time`, summed over the runs by `make cputime`) was:

| Bench | ngspice runs | analysis time (min) |
|---|---|---|
| clamp | 6 | 36.1 |
| drop | 6 | 44.7 |
| idle | 4 | 0.2 |
| loop | 12 | 0.2 |
| model | 14 | 21.0 |
| pg | 166 | 4.6 |
| sens | 2 | 7.5 |
| start | 4 | 32.6 |
| steady | 6 | 33.0 |
| surge | 24 | 64.1 |
| all | 244 | 243.9 |

The analysis times add up to about the CPU total, although ngspice measures them as elapsed time while the runs share the cores, and the faults' reruns are not in the table. In this run a steady run with the extracted rectifier cost 1.6 to 1.8 minutes of analysis per simulated microsecond, a clamp run 1.8 to 2.6, and the slow_cold start 3.5. The pg bench takes steps of up to 200 ns (`runs/pgstep/`).
