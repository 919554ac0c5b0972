# ALLUR behavioural model

`model/allur.va` is a Verilog-A model of the top cell `allur` with the same ports in the same order (`rf gnd gnds vout vload pg range18 vref ibias`), so a deck can swap `xdut ... allur` for the model without other changes. OpenVAF compiles it. It uses continuous-time equations only, because OpenVAF accepts cross, timer, transition, idtmod and absdelay but simulates them wrongly, so the power-good hysteresis lives in an internal bistable node. Every parameter comes from block simulations of the cells at the run's corner (`model/fit.py`), and the model bench compares the fitted model with the whole circuit on transistors.

The model is meant for long records at one frequency (900 MHz), such as output against power or start-up from a slow source, where a transistor run would cost minutes per microsecond. In the model bench it runs about ninety times faster than the transistors (4 s of analysis for 5 us at 900 MHz against 411 s for 4.6 us).

## Equations

All voltages are taken against `gnd`.

**Pin amplitude.** For a sine at the known frequency f, the amplitude follows from the pin voltage and its derivative, and an internal node `amp` smooths it over `tau_env`:

    a_inst = sqrt(v(rf)^2 + (dv(rf)/dt / (2 pi f))^2)
    tau_env d(amp)/dt = a_inst - amp

**Dickson chain.** The rectifier and its auxiliary chain are one Thevenin source whose open-circuit voltage and output resistance follow the amplitude a. The open-circuit voltage is two straight lines through the three fitted points, joined by a corner rounded over `voc_round`, and the output resistance falls exponentially:

    voc(a)  = voc1 + voc_slope1 (a - voc_amp1) + (voc_slope2 - voc_slope1) voc_round ln(1 + exp((a - voc_amp2) / voc_round))
    rout(a) = rout_ref exp(-(a - amp_ref) / rout_decay)
    irect   = vsoft / rout ln(1 + exp((voc - v(vout)) / vsoft))

The soft corner of `irect` stands for the diodes, which pass no reverse current. Below the lowest fitted amplitude the open-circuit voltage follows the lower line, so the model's sensitivity is an extrapolation (see below).

**Pin current.** The pin is a parallel R and C that depend on the amplitude and on the output current:

    i(rf) = (g0(a) + 2 nload irect / a) v(rf) + d/dt (cin(a) v(rf))
    g0(a)  = g0_ref + g0_slope (a - amp_ref)
    cin(a) = cin_ref + cin_slope (a - amp_ref)

The second conductance term draws `irect * nload * a` of power from the pin, as if the output current were lifted through nload stages of the pin's full swing. The fit finds nload close to 8, the number of diodes in the chain.

**Clamp.** The shunt current from vout to gnds grows exponentially above the clamp level, which is a multiple of vref selected by the range strap (sel is 1 when range18 is above vout/2):

    level  = v(vref) ((1 - sel) clamp12 + sel clamp18)
    ishunt = ishunt_ref exp((v(vout) - level) / vslope)

The divider strings, amplifiers and detector draw `gq * v(vout)` from vout.

**Power-good.** A state node s between 0 and 1 relaxes towards a threshold decision whose threshold depends on s itself, which gives the two thresholds:

    threshold = v(vref) (rise - s (rise - fall))
    tau_pg ds/dt = 0.5 (1 + tanh((v(vout) - threshold) / vwidth)) - s
    v(pg) = s v(vout), through rpg

Between the thresholds both s = 0 and s = 1 are stable, because the loop gain, (rise - fall) vref / (4 vwidth), is well above one.

**Load switch.** Its conductance is s times that of a PMOS whose resistance is `ron` at 1 V of vout and rises as vout falls towards `von`:

    g(vload) = s (v(vout) - von) / (ron (1 - von)) + goff

The vout - von term is rounded over vsoft near von. The ibias pin sees `rbias` to gnd, so that the reference current has a path (0.5 V at 50 nA).

## Parameters

| Parameter | Meaning | Unit | Taken from |
|---|---|---|---|
| freq | frequency of the amplitude detector | Hz | fixed, 900 MHz |
| tau_env | smoothing of the amplitude | s | fixed, 5 ns |
| amp_ref | middle of the fitted amplitudes | V | rectifier block |
| voc_amp1, voc_amp2 | lowest and middle fitted amplitude | V | rectifier block |
| voc1 | open-circuit voltage at voc_amp1 | V | rectifier block |
| voc_slope1, voc_slope2 | slope of the open-circuit voltage below and above voc_amp2 | V/V | rectifier block |
| voc_round | amplitude over which the two lines join | V | fixed, 5 mV |
| rout_ref, rout_decay | output resistance at amp_ref, and the amplitude for an e-fold fall | ohm, V | rectifier block |
| vsoft | rounding of the diode and switch corners | V | fixed, 20 mV |
| cout | wire load on vout | F | fixed, 60 fF |
| g0_ref, g0_slope | pin conductance with no output current, at amp_ref and its slope | S, S/V | rectifier block |
| nload | stages of pin swing that the output current is lifted through | | rectifier block |
| cin_ref, cin_slope | pin capacitance at amp_ref and its slope | F, F/V | rectifier block |
| clamp12, clamp18 | clamp level over vref at ishunt_ref, 1.2 V and 1.8 V range | | static block |
| ishunt_ref | shunt current at which the level is read | A | fixed, 10 uA |
| vslope12, vslope18 | output rise for an e-fold of shunt current, from 1 to 100 uA | V | static block |
| gq | quiescent conductance of the output | S | static block |
| rise, fall | power-good thresholds over vref | | static block |
| vwidth, tau_pg, rpg | width of the threshold, time constant of the state, pg source resistance | V, s, ohm | fixed, 2 mV, 20 ns, 10 kohm |
| ron, von | switch resistance at 1 V and the vout where it would turn off | ohm, V | static block |
| goff | switch leakage | S | fixed, 1 pS |
| rbias | load on ibias | ohm | fixed, 10 Mohm |

## Fit

`model/fit.py` runs two kinds of block simulation at the run's corner, through the same header and netlist as the sign-off decks, so the rectifier is the extracted one.

| Block run | Cells | What it does | Parameters |
|---|---|---|---|
| rectifier | allur_rect, allur_aux, allur_limit, allur_bias, the rf wire load of `cells/allur.sp` | a 900 MHz sine of 0.63, 0.69 or 0.75 V behind 10 ohm, vout held at 1.0 or 1.25 V by a source, 0.5 us and then 0.2 us more at a time until the output current moves less than 0.2 uA over 0.3 us (at most 2.5 us); output current over the last 0.4 us, pin admittance from the fundamentals of v(rf) and i(rf) over the last 45 periods (`tools/impedance.py`) | voc, rout, g0, nload, cin |
| static | allur_divider, allur_clamp, allur_pgdet, allur_switch, allur_bias, allur_limit with rf on gnd, 100 kohm on vload | DC sweeps of vout: 0.75 to 1.05 V up and back down, 0.95 to 1.33 V in the 1.2 V range, 1.70 to 1.86 V with range18 on vout | rise, fall, clamp12, clamp18, vslope12, vslope18, gq, ron, von |

Each amplitude gives a Thevenin source from its two output voltages. The pin conductance of all six points is fitted by least squares to g0_ref, g0_slope and nload together.

The rectifier runs preset n2, n4 and n6 at quarters of vout, the bias nodes b1 to b5 at their settled height above their own DC node at -8 dBm, tt (0.40, 0.55, 0.65, 0.71 and 0.61 V), and the auxiliary chain's top node 0.28 V above b5, all held during the operating point. The top node matters most. It feeds only gates, and from its DC state it charges over microseconds, during which b4 and b5 sag and the main chain delivers almost nothing. With vout held, the store's dip during that build-up cannot happen either. A preset that is off costs settling time, not accuracy, because each point is read only once it has settled.

## Model bench

The bench `model` in `signoff/allur.toml` runs `model/bench.py`. It compiles the model into the run folder, fits it, and then runs the whole circuit and the model through the same deck: the bench source of `benches/rf_source.sp`, whose sine takes its amplitude from a control node, steps through -8, -6, -4, -2 and 0 dBm with 10 uA on vload and the 10 pF store. Each level runs until vload moves less than 3 mV over 0.4 us (and, on transistors, the clamp gate less than 10 mV), at least 1.2 us for the first level and 0.6 us for the others, and its figure is the mean over that last 0.4 us. The stepped transistor run presets the store at 1.27 V, just under the clamp level, the chain at its quarters, and the bias and top nodes as the block runs do. A third run takes the model from -4 down to -14 dBm in 0.25 dB steps to find its sensitivity by the rule of `tools/sens.py`.

From -8 dBm up every level sits at the clamp level, so those five powers compare clamp laws. Two more points below the clamp level compare the rectifier's own curve: LOW_10UA_DBM (-9.5 dBm, 0.5 dB above the transistors' sensitivity) into 10 uA, and LOW_20UA_DBM (-7.5 dBm, about 1.1 V) into 20 uA, both set in `model/bench.py`. They move with the design, so they are set again whenever its output does. Each point is a transistor run of its own, preset like the stepped run but with the store at 1.10 V, and a model run beside it. Taken as a first level of the stepped run, the 10 uA point left the transistors 10 mV above the clamp level and still falling at the end of the -8 dBm level, since the clamp then has to catch an overshoot from below. The transistors must give 1.0 to 1.2 V at both points, so that the row really compares a point below the clamp.

| Figure | Meaning |
|---|---|
| err_mv | largest difference of settled vload, model against transistors, over the five powers (row model_agree) |
| drift_mv | largest drift of vload over any level's window, transistors or model (row model_settled) |
| preset_err_mv | largest distance of vout, n2, n4 and n6 from their presets 1 ns into a transistor run |
| bias_preset_mv | largest distance of b1 to b5 and the top node from their presets 1 ns into a transistor run, printed only |
| err_low_mv | largest difference of settled vload, model against transistors, at the two points below the clamp level (row model_low) |
| drift_low_mv | largest drift of vload over the window of either point, transistors or model (row model_low_settled) |
| vload_low_min_v, vload_low_max_v | the transistors' lower and higher vload of the two points (rows model_low_floor and model_low_below_clamp) |
| model_vload_8dbm_v | the model's vload at -8 dBm |
| model_sens_dbm | the model's sensitivity, the lowest power from which every level holds 1.0 V (row model_sens) |
| model_pin_8dbm_v | the model's pin amplitude at -8 dBm |
| voc_8dbm_v, rout_8dbm_kohm | the fitted open-circuit voltage and output resistance at that amplitude |
| irect_8dbm_ua | the current that the fitted chain delivers into 1.25 V at that amplitude (row rect_current_8dbm) |
| clamp12_v | the fitted clamp level in the 1.2 V range |

The row rect_current_8dbm asks the fitted chain for at least 12 uA into 1.25 V at the model's -8 dBm amplitude, which covers the 10 uA load and 1.4 uA of quiescent current. The planted fault `tests/faults/rect_gate.patch` ties the second gate resistor of every even rectifier transistor to the stage's own bias node, in the schematic and in the layout script, so that the even gates sit half a stage step low. With the patch applied (the same bench at tt after `make layout`, recorded in `runs/model-fault/`), the fitted chain delivers 4.85 uA instead of 17.3 uA, its open-circuit voltage at the -8 dBm amplitude falls from 1.52 to 1.36 V and its output resistance rises from 15.7 to 22.3 kohm, so rect_current_8dbm fails. The faulted transistors no longer reach the clamp at -8 dBm (1.0747 V), and the model, fitted to the faulted blocks, gives 1.0755 V there; err_mv stays at 7.0 mV. At -6 dBm the faulted transistors do not settle within the level's 2 us, so model_settled fails as well. That was the 10u chain. On the 20u chain with 300 fF gate capacitors the same patch costs less: the fitted chain still delivers 18.1 uA (22.5 uA clean), so rect_current_8dbm passes under it, and the fault is caught by the row model_sens, which asks the model's own sensitivity to be at most -10.75 dBm, the model_low point: -11.50 dBm clean, -9.75 dBm faulted (`runs/model-fault-20u/`).

## Results at tt

The run of the model bench at tt below (`signoff sim signoff/allur.toml model --corner tt` on commit 2788396, recorded in `runs/model/`) compares the settled vload of the transistors (extracted rectifier) and of the model.

| Available power | Transistors | Model | Transistor pin | Model pin |
|---|---|---|---|---|
| -8 dBm | 1.2634 V | 1.2702 V | 0.697 V | 0.702 V |
| -6 dBm | 1.2681 V | 1.2702 V | 0.723 V | 0.741 V |
| -4 dBm | 1.2741 V | 1.2703 V | 0.729 V | 0.780 V |
| -2 dBm | 1.2713 V | 1.2703 V | 0.734 V | 0.820 V |
| 0 dBm | 1.2721 V | 1.2703 V | 0.734 V | 0.859 V |

The pin columns are half the peak-to-peak swing over the last 22 ns of each level. The largest difference, err_mv, is 6.8 mV against the specification's 50 mV, and the largest drift of a window is 2.7 mV (transistors at -8 dBm, which settled 1.8 us into the run, and at 0 dBm). At tt every power from -8 dBm up holds vout at the clamp level, so the comparison mostly checks the clamp law, the switch and the fact that the chain still exceeds the clamp at -8 dBm. The model's own figures are a sensitivity of -10.25 dBm (the transistors' sensitivity bench gives -10 dBm in the CI run of 0db38b2), a pin amplitude of 0.702 V at -8 dBm, and there a fitted open-circuit voltage of 1.52 V behind 15.7 kohm, which delivers 17.3 uA into 1.25 V. The fitted clamp level is 1.2734 V and the fitted thresholds 0.931 V and 0.848 V.

Below the clamp level (`runs/model-low/`, the same bench at commit 49c9bb6, which gave every figure above unchanged):

| Point | Transistors | Model | Transistor pin | Model pin |
|---|---|---|---|---|
| -9.5 dBm into 10 uA | 1.1165 V | 1.1079 V | 0.639 V | 0.641 V |
| -7.5 dBm into 20 uA | 1.0799 V | 1.0471 V | 0.670 V | 0.675 V |

err_low_mv is 32.8 mV against 50 mV, and both transistor points settled at their first check, 1.2 us, with at most 2.5 mV of drift. The model reads 33 mV low at 20 uA, which has not been traced yet, and it was not refitted since the row is met. The bias nodes of the three transistor runs move up to 27 mV in the first ns (bias_preset_mv), because the compensated auxiliary diodes conduct between them before the RF is up, so only the store and chain presets stop the bench at 20 mV.

The fitted chain, from the six rectifier block runs of that run:

| Pin amplitude | voc | rout |
|---|---|---|
| 0.627 V | 1.331 V | 21.9 kohm |
| 0.685 V | 1.472 V | 16.0 kohm |
| 0.742 V | 1.642 V | 13.7 kohm |

The pin's conductance fits nload = 7.70, close to the eight diodes of the chain, and g0_ref = 89 uS at 0.685 V. ngspice's analysis time for the whole bench was 12.3 minutes: 6.9 for the stepped transistor run (4.6 us), 4.6 for the six rectifier block runs, and under a minute each for the static sweeps, the model's five powers and its sensitivity sweep. The fault runs the bench once more, and the faulted run took 17.3 minutes, since its transistors settle more slowly.

## What the model leaves out

The model has no RF limiter. On transistors the clamp closes the limiter once its shunt carries a few microamps, which detunes the pin and holds the pin amplitude near 0.73 V from -6 dBm up. The model's pin keeps rising with power instead, and its chain pushes the whole surplus into the shunt. This does not move vload, since the clamp law is steep, but the model's pin amplitude, input impedance and shunt current above -8 dBm are not those of the circuit. The chain law is fitted between 0.63 and 0.75 V of pin amplitude, so the model's sensitivity, near 0.6 V, rests on the lower line's extrapolation. The model has no start-up dynamics of the bias chain, which on transistors takes about 1 us to build up, and no ripple. Only the typical corner is fitted and compared in CI.
