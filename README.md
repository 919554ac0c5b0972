# ALLUR

ALLUR is a UHF energy-harvesting front end in IHP SG13G2. It turns 900 MHz RF power into the start-up supply of a power-management chip: a four-stage Dickson rectifier of thick-oxide NMOS, whose thresholds are compensated by bias from a small auxiliary chain, charges a 10 pF store; a shunt clamp holds the output at 1.275 V or 1.855 V (range pin); a power-good detector with hysteresis watches the output; and a PMOS load switch hands the output to the load once power-good is high. Its headline figure is sensitivity, the lowest available power at 900 MHz that holds 1.0 V into 10 uA.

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

Every figure below comes from transistor-level simulation of the schematic, with estimated wire loads, in the CI run of `signoff run signoff/allur.toml` (RUN_DATE). The rectifier is not drawn yet, so the rows that the specification asks of the extracted rectifier run on its schematic too. The worst value over the row's corners and conditions is given. Rows marked pending are on the open list, `signoff/pending`, with their reasons.

RESULTS_TABLE

The surge rows are the project's own device-voltage budget (3.3 V across any thick-oxide device, 1.65 V of VGS and 2.0 V of VDS on thin oxide) and are missed at every corner, mostly in the rectifier's top stage and the thin-oxide auxiliary chain at +10 dBm. The model, the rectifier layout and the planted faults are not built yet.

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

CPU_TABLE
