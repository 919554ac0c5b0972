# ALLUR datasheet

ALLUR is a UHF energy-harvesting front end in IHP SG13G2. It takes 900 MHz RF power from an antenna through an external L-match and delivers the start-up supply of a power-management chip. A four-stage Dickson rectifier of thick-oxide NMOS charges a 10 pF store, and a small auxiliary chain biases each rectifying gate about one threshold above its drain, so the chain conducts at pin swings well below the 0.7 V threshold of the devices. A shunt clamp holds the output at 1.275 V or 1.80 V (range18 strap), and at high power it also closes an RF limiter that detunes the input. A power-good detector with hysteresis watches the output, and a PMOS load switch connects the load once power-good is high. Nothing in ALLUR is clocked.

The headline figure is sensitivity, the lowest available power at 900 MHz that holds 1.0 V into 10 uA, on the extracted rectifier behind the bench's L-match (59.14 nH with Q = 30, 52.2 fF), against the specification's stretch goal of -12 dBm:

| Corner | Sensitivity | Next step down (vload) | Run |
|---|---|---|---|
| tt | -11.25 dBm | -11.5 dBm, 0.974 V | sensitivity search of the CI run (bias nodes preset) |
| fast_hot | -10.25 dBm | -10.5 dBm, 0.996 V | `runs/sens-corners/` (bias nodes from their DC state) |
| slow_cold | -9.25 dBm | -9.5 dBm, 0.982 V | `runs/sens-corners/` (bias nodes from their DC state) |

The tt search presets the bias nodes near their settled heights. Started from their DC state, the point at -11.25 dBm reads 0.954 V at 9.5 us and 0.995 V at 20 us, still rising with a time constant of about 7.6 us towards about 1.009 V, where the preset point reads 1.010 V (`runs/sens-empty/`): near sensitivity the bias chain takes tens of microseconds to build up from its DC state.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf | input | RF input, from the antenna through the L-match |
| gnd | supply | ground |
| gnds | supply | return of the shunt clamp. Tie it to gnd. It is a separate pin so that the clamp's sink current can be measured apart from the quiescent current. |
| vout | output | rectifier output and store node, to the 10 pF store |
| vload | output | switched output to the load, connected to vout while pg is high |
| pg | output | power-good, high (at vout) once a slowly rising vout has passed the rising threshold, low once a slowly falling vout is below the falling threshold (see Power-good thresholds for faster changes) |
| range18 | input | range strap: to vout for the 1.8 V clamp level, to gnd for 1.275 V |
| vref | input | 0.6 V from the chip's nanopower reference |
| ibias | input | 50 nA into the pin, from the same reference |

## Application

The integrator supplies the parts below. Every figure of the whole circuit in this datasheet was simulated with these parts in the testbenches (`benches/rf_source.sp`).

| Part | Value | Note |
|---|---|---|
| series coil of the L-match | 59.14 nH, Q = 30 at 900 MHz | from the 50 ohm source to rf |
| shunt capacitor of the L-match | 52.2 fF | from rf to gnd |
| store | 10 pF (cap_cmim, 81.6 um square) | from vout to gnd |
| reference | vref = 0.6 V, ibias = 50 nA | |

The match was set once, at the sensitivity point (-11.25 dBm, typical corner, 10 uA on vload with pg high), from the pin's large-signal impedance there (2918 ohm and 0.4695 pF), and is never retuned for a corner or a power (`runs/match/`). The pin's own capacitance leaves only 52 fF for the shunt capacitor. The input impedance section below gives the pin at other powers and the match that would fit each of them.

## Characteristics

Every row of the specification and every project row, as recorded by the CI run of `signoff run signoff/allur.toml` at commit 87b4e21 (`runs/ci-87b4e21/`). The value is the worst over the row's corners and conditions, and "Corner and condition" says where it was found. "From" gives the netlist behind the figure: benches that contain the rectifier run on its extracted netlist, the other blocks on their schematics with estimated wire loads. Rows marked pending are on the open list, `signoff/pending`. The three corners are tt (27 C), slow_cold (ss, -40 C, wcs resistors and capacitors) and fast_hot (ff, 85 C, bcs resistors and capacitors). The load named by iload is a resistor of 1.0 V over iload on vload (100 kohm for 10 uA, 50 kohm for 20 uA). At the clamp level, about 1.26 V, it draws about a quarter more than iload, and the efficiency figures are for that load. This table is written by `tools/datasheet.py` from the record.

<!-- begin rows -->
| Row | Limit | Value | Corner and condition | From | Status |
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
| model_agree | at most 50 mV | 3.9 mV | tt | model | met |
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
| model_settled | at most 5 mV | 2.84 mV | tt | model | met |
| model_low | at most 50 mV | 19.94 mV | tt | model | met |
| model_low_settled | at most 5 mV | 2.428 mV | tt | model | met |
| model_low_floor | at least 1 V | 1.0926 V | tt | model | met |
| model_low_below_clamp | at most 1.2 V | 1.0944 V | tt | model | met |
| rect_current_8dbm | at least 12 uA | 22.519 uA | tt | model | met |
| model_sens | at most -10.75 dBm | -11.5 dBm | tt | model | met |
<!-- end -->

## Output and efficiency against power

![Output and efficiency against available power](img/sheet_output.png)

Each point is a run of the steady bench (`benches/steady.sp`, with the rf pin's last 20 periods written for the impedance) on the whole circuit with the extracted rectifier, the 10 pF store preset to 1.25 V and the load behind the switch. A run goes on until vload has settled, up to 10 us, and its figures are read over the last 0.5 us. A point is shown as settled when vload moved by at most 5 mV over that window and the presets held. Efficiency is load power over available power, so it includes the match. The 10 uA and 20 uA loads are resistors of 1.0 V over that current, 100 kohm and 50 kohm, so at the clamp level they draw about a quarter more than their names, and the efficiency figures are for those resistors.

At the typical corner with 10 uA, the output sits at the clamp level (1.265 to 1.269 V) from -8 to +10 dBm and at 1.169 V at -10 dBm, where the rectifier alone sets it. At -12 dBm the rectifier cannot carry the load. vout falls through the falling threshold, pg lets go of the load (vload is at -0.05 V at 4.0 us), the unloaded store recovers past the rising threshold and the switch closes again, so the window at 5 to 5.5 us (vload 0.816 V) is one turn of that cycle and no steady state. The sensitivity search of the CI run puts the limit at -11.25 dBm. Efficiency is highest near sensitivity (13.7% at -10 dBm) and falls as the power rises, because the clamp holds the output and the limiter and the shunt take the rest. With 20 uA the output is 1.120 V at -8 dBm (15.8%) and at the clamp level from -6 dBm, where the sweep gives the eff_6dbm row's 12.71%.

At slow_cold the rectifier is weakest. With 10 uA it gives 0.905 V at -10 dBm (its sensitivity is -9.25 dBm, `runs/sens-corners/`), and at -12 dBm pg stays low and the store stands unloaded at 0.83 V. With 20 uA, -8 dBm gives 0.970 V. The -8 and -6 dBm points at 20 uA start with the bias chain at its DC state, so vload dips to 0.46 and 0.58 V in the first 0.4 us before the chain builds up, and both points then settle above the thresholds (marked "yes, after vload dipped under half of vout"). At fast_hot -10 dBm gives 1.068 V into 10 uA, -12 dBm cycles as at tt, and 20 uA at -8 dBm gives 1.030 V. From -6 dBm up every corner sits at the clamp level with 10 uA (at -8 dBm fast_hot gives 1.246 V), and from -4 dBm with 20 uA (at -6 dBm fast_hot gives 1.251 V).

Typical corner, 10 uA:

<!-- begin sweep-tt-10ua -->
| Available power (dBm) | vload (V) | vout (V) | Efficiency (%) | Drift (mV) | Run (us) | Settled |
|---|---|---|---|---|---|---|
| -12 | 0.816 | 0.822 | 10.54 | 2.18 | 5.5 | no, switch opens and closes |
| -10 | 1.169 | 1.173 | 13.67 | 2.91 | 5.5 | yes |
| -8 | 1.269 | 1.272 | 10.16 | 1.17 | 2.5 | yes |
| -6 | 1.266 | 1.269 | 6.38 | 1.55 | 2.5 | yes |
| -4 | 1.265 | 1.269 | 4.02 | 2.25 | 3.0 | yes |
| -2 | 1.265 | 1.268 | 2.54 | 2.67 | 3.0 | yes |
| 0 | 1.265 | 1.269 | 1.60 | 2.39 | 3.0 | yes |
| 2 | 1.266 | 1.269 | 1.01 | 2.20 | 3.0 | yes |
| 4 | 1.266 | 1.270 | 0.64 | 1.96 | 3.0 | yes |
| 6 | 1.267 | 1.270 | 0.40 | 1.67 | 3.0 | yes |
| 8 | 1.267 | 1.271 | 0.25 | 1.39 | 3.0 | yes |
| 10 | 1.266 | 1.269 | 0.16 | 2.42 | 2.5 | yes |
<!-- end -->

Typical corner, 20 uA:

<!-- begin sweep-tt-20ua -->
| Available power (dBm) | vload (V) | vout (V) | Efficiency (%) | Drift (mV) | Run (us) | Settled |
|---|---|---|---|---|---|---|
| -8 | 1.120 | 1.127 | 15.83 | 2.66 | 4.5 | yes |
| -6 | 1.263 | 1.270 | 12.71 | 0.25 | 3.0 | yes |
| -4 | 1.263 | 1.269 | 8.01 | 1.36 | 3.0 | yes |
| 0 | 1.263 | 1.270 | 3.19 | 1.64 | 3.5 | yes |
| 4 | 1.262 | 1.269 | 1.27 | 2.38 | 3.0 | yes |
| 10 | 1.262 | 1.268 | 0.32 | 2.79 | 2.5 | yes |
<!-- end -->

Corner slow_cold, 10 uA:

<!-- begin sweep-slow_cold-10ua -->
| Available power (dBm) | vload (V) | vout (V) | Efficiency (%) | Drift (mV) | Run (us) | Settled |
|---|---|---|---|---|---|---|
| -12 | 0.000 | 0.830 | 0.00 | 0.02 | 6.0 | no, switch open |
| -10 | 0.905 | 0.913 | 8.19 | 0.31 | 5.0 | yes |
| -8 | 1.265 | 1.269 | 10.10 | 2.86 | 3.5 | yes |
| -6 | 1.269 | 1.273 | 6.41 | 0.63 | 3.5 | yes |
| -4 | 1.266 | 1.270 | 4.03 | 2.25 | 2.5 | yes |
| -2 | 1.263 | 1.267 | 2.53 | 2.01 | 3.0 | yes |
| 0 | 1.266 | 1.270 | 1.60 | 1.90 | 3.5 | yes |
| 2 | 1.258 | 1.261 | 1.00 | 1.88 | 2.5 | yes |
| 4 | 1.265 | 1.268 | 0.64 | 1.94 | 3.0 | yes |
| 6 | 1.266 | 1.269 | 0.40 | 2.33 | 3.0 | yes |
| 8 | 1.264 | 1.267 | 0.25 | 2.82 | 2.5 | yes |
| 10 | 1.266 | 1.270 | 0.16 | 1.62 | 2.5 | yes |
<!-- end -->

Corner slow_cold, 20 uA:

<!-- begin sweep-slow_cold-20ua -->
| Available power (dBm) | vload (V) | vout (V) | Efficiency (%) | Drift (mV) | Run (us) | Settled |
|---|---|---|---|---|---|---|
| -8 | 0.970 | 0.982 | 11.87 | 2.33 | 4.5 | yes, after vload dipped under half of vout |
| -6 | 1.281 | 1.288 | 13.07 | 2.58 | 4.0 | yes, after vload dipped under half of vout |
| -4 | 1.262 | 1.269 | 8.01 | 0.14 | 3.5 | yes |
| 0 | 1.252 | 1.259 | 3.13 | 1.28 | 2.5 | yes |
| 4 | 1.263 | 1.270 | 1.27 | 2.07 | 3.5 | yes |
| 10 | 1.264 | 1.271 | 0.32 | 1.29 | 3.0 | yes |
<!-- end -->

Corner fast_hot, 10 uA:

<!-- begin sweep-fast_hot-10ua -->
| Available power (dBm) | vload (V) | vout (V) | Efficiency (%) | Drift (mV) | Run (us) | Settled |
|---|---|---|---|---|---|---|
| -12 | 0.805 | 0.810 | 10.28 | 2.63 | 6.0 | no, switch opens and closes |
| -10 | 1.068 | 1.071 | 11.40 | 1.36 | 4.0 | yes |
| -8 | 1.246 | 1.249 | 9.80 | 1.99 | 3.0 | yes |
| -6 | 1.262 | 1.265 | 6.34 | 2.97 | 2.5 | yes |
| -4 | 1.265 | 1.268 | 4.02 | 0.80 | 2.5 | yes |
| -2 | 1.266 | 1.269 | 2.54 | 0.49 | 2.5 | yes |
| 0 | 1.266 | 1.269 | 1.60 | 0.49 | 2.5 | yes |
| 2 | 1.266 | 1.269 | 1.01 | 0.52 | 2.5 | yes |
| 4 | 1.266 | 1.269 | 0.64 | 0.51 | 2.5 | yes |
| 6 | 1.266 | 1.269 | 0.40 | 0.52 | 2.5 | yes |
| 8 | 1.266 | 1.269 | 0.25 | 0.51 | 2.5 | yes |
| 10 | 1.266 | 1.269 | 0.16 | 0.49 | 2.5 | yes |
<!-- end -->

Corner fast_hot, 20 uA:

<!-- begin sweep-fast_hot-20ua -->
| Available power (dBm) | vload (V) | vout (V) | Efficiency (%) | Drift (mV) | Run (us) | Settled |
|---|---|---|---|---|---|---|
| -8 | 1.030 | 1.037 | 13.38 | 2.82 | 3.0 | yes |
| -6 | 1.251 | 1.257 | 12.46 | 0.73 | 3.5 | yes |
| -4 | 1.260 | 1.266 | 7.97 | 2.52 | 2.5 | yes |
| 0 | 1.263 | 1.269 | 3.19 | 0.65 | 2.5 | yes |
| 4 | 1.263 | 1.269 | 1.27 | 0.62 | 2.5 | yes |
| 10 | 1.263 | 1.269 | 0.32 | 0.60 | 2.5 | yes |
<!-- end -->

## Input impedance and matching

![rf pin as a parallel R and C](img/sheet_impedance.png)

The pin's large-signal impedance is the ratio of the fundamental Fourier terms of v(rf) and i(rf) over the last 20 periods of each steady run (`tools/impedance.py`), given as a parallel R and C. For each power, `tools/lmatch.py` gives the L-match that would fit the pin there (series coil of Q = 30, shunt capacitor at the pin), and the last column gives the share of the available power that reaches the pin through the product's fixed match. The rest is lost in the coil or reflected.

At the typical corner the pin falls from 2.8 kohm at -10 dBm to 151 ohm at +10 dBm, and its capacitance rises from 0.47 to 1.17 pF. Above -4 dBm this is mostly the limiter, whose detuning capacitor is switched in as the clamp's shunt current rises. The product's match was solved at the sensitivity point, -11.25 dBm, from 2918 ohm and 0.4695 pF (`runs/match/`), and passes 78.7% of the available power to the pin at -10 dBm and 81.2% at -8 dBm, about what a match solved for each of those pins passes (78.2% and 81.5%, `tools/lmatch.py`), so near sensitivity the fixed match costs almost nothing. At slow_cold the pin stands at 4.2 kohm at -10 dBm, more than an L-match of this form can take at its 0.47 pF (the table shows "none"), and the product's match still passes 69.1%. The -12 dBm rows read the window of a run that is no steady state (marked).

Typical corner, 10 uA:

<!-- begin impedance-tt -->
| Available power (dBm) | Rp (ohm) | Cp (pF) | L for this power (nH) | C for this power (pF) | Into the pin through the product's match (%) |
|---|---|---|---|---|---|
| -12 (not settled) | 3685 | 0.466 | 65.5 | 0.006 | 73.1 |
| -10 | 2764 | 0.468 | 57.7 | 0.066 | 78.7 |
| -8 | 1921 | 0.475 | 49.0 | 0.151 | 81.2 |
| -6 | 1276 | 0.485 | 40.4 | 0.263 | 77.8 |
| -4 | 901 | 0.495 | 34.2 | 0.376 | 70.4 |
| -2 | 658 | 0.510 | 29.2 | 0.488 | 61.5 |
| 0 | 492 | 0.533 | 25.2 | 0.596 | 52.3 |
| 2 | 375 | 0.569 | 21.7 | 0.693 | 43.6 |
| 4 | 290 | 0.629 | 18.8 | 0.767 | 35.7 |
| 6 | 228 | 0.728 | 16.3 | 0.797 | 28.7 |
| 8 | 182 | 0.893 | 14.1 | 0.746 | 22.5 |
| 10 | 151 | 1.166 | 12.4 | 0.559 | 17.1 |
<!-- end -->

Corner slow_cold, 10 uA:

<!-- begin impedance-slow_cold -->
| Available power (dBm) | Rp (ohm) | Cp (pF) | L for this power (nH) | C for this power (pF) | Into the pin through the product's match (%) |
|---|---|---|---|---|---|
| -12 (switch open) | 13079 | 0.471 | none | none | 35.7 |
| -10 | 4229 | 0.473 | none | none | 69.1 |
| -8 | 3238 | 0.476 | 61.9 | 0.023 | 75.2 |
| -6 | 1878 | 0.485 | 48.5 | 0.146 | 80.3 |
| -4 | 1141 | 0.496 | 38.3 | 0.289 | 75.1 |
| -2 | 791 | 0.509 | 32.0 | 0.412 | 66.4 |
| 0 | 543 | 0.532 | 26.5 | 0.551 | 55.0 |
| 2 | 364 | 0.580 | 21.4 | 0.698 | 42.5 |
| 4 | 269 | 0.652 | 18.0 | 0.784 | 33.5 |
| 6 | 210 | 0.760 | 15.5 | 0.805 | 26.7 |
| 8 | 167 | 0.949 | 13.3 | 0.731 | 20.7 |
| 10 | 138 | 1.251 | 11.6 | 0.508 | 15.6 |
<!-- end -->

Corner fast_hot, 10 uA:

<!-- begin impedance-fast_hot -->
| Available power (dBm) | Rp (ohm) | Cp (pF) | L for this power (nH) | C for this power (pF) | Into the pin through the product's match (%) |
|---|---|---|---|---|---|
| -12 (not settled) | 3214 | 0.456 | 61.7 | 0.044 | 76.2 |
| -10 | 2696 | 0.457 | 57.1 | 0.082 | 79.2 |
| -8 | 2138 | 0.462 | 51.4 | 0.135 | 81.4 |
| -6 | 1491 | 0.471 | 43.5 | 0.227 | 80.4 |
| -4 | 1044 | 0.481 | 36.7 | 0.335 | 74.5 |
| -2 | 756 | 0.494 | 31.3 | 0.446 | 66.0 |
| 0 | 562 | 0.514 | 26.9 | 0.553 | 56.7 |
| 2 | 426 | 0.546 | 23.3 | 0.653 | 47.7 |
| 4 | 328 | 0.598 | 20.2 | 0.734 | 39.3 |
| 6 | 257 | 0.682 | 17.5 | 0.779 | 31.8 |
| 8 | 205 | 0.822 | 15.2 | 0.758 | 25.2 |
| 10 | 169 | 1.053 | 13.4 | 0.622 | 19.4 |
<!-- end -->

## Power-good thresholds

![Power-good thresholds over mismatch](img/sheet_pg_mc.png)

The thresholds are read on the pg bench, which steps vout in 5 mV steps. The histogram holds the 80 mismatch samples of the CI run of commit 5849e2b (40 seeds at -40 C and 40 at 85 C, typical process, untrimmed). The dashed lines are the specification's window for the rising threshold, 0.80 to 1.05 V.

<!-- begin pg-mc -->
| Threshold | Samples | Mean (V) | Sigma (mV) | Lowest (V) | Highest (V) |
|---|---|---|---|---|---|
| rising | 80 | 0.935 | 8.3 | 0.915 | 0.950 |
| falling | 80 | 0.846 | 8.2 | 0.825 | 0.860 |
| hysteresis | 80 | 0.089 | 2.9 | 0.080 | 0.095 |
<!-- end -->

At every corner, including the six crossings of `benches/records.toml`, without mismatch:

<!-- begin pg-corners -->
| Corner | Range | Rising (V) | Falling (V) | Hysteresis (mV) |
|---|---|---|---|---|
| tt | 1.2 V | 0.935 | 0.845 | 90 |
| tt | 1.8 V | 0.935 | 0.845 | 90 |
| slow_cold | 1.2 V | 0.935 | 0.855 | 80 |
| slow_cold | 1.8 V | 0.935 | 0.855 | 80 |
| fast_hot | 1.2 V | 0.935 | 0.845 | 90 |
| fast_hot | 1.8 V | 0.935 | 0.845 | 90 |
| ss_hot | 1.2 V | 0.930 | 0.840 | 90 |
| ss_hot | 1.8 V | 0.930 | 0.840 | 90 |
| ff_cold | 1.2 V | 0.935 | 0.845 | 90 |
| ff_cold | 1.8 V | 0.935 | 0.845 | 90 |
| sf | 1.2 V | 0.935 | 0.845 | 90 |
| sf | 1.8 V | 0.935 | 0.845 | 90 |
| fs | 1.2 V | 0.935 | 0.845 | 90 |
| fs | 1.8 V | 0.935 | 0.845 | 90 |
| ss_cold_fast_passives | 1.2 V | 0.935 | 0.855 | 80 |
| ss_cold_fast_passives | 1.8 V | 0.935 | 0.855 | 80 |
| ff_hot_slow_passives | 1.2 V | 0.935 | 0.845 | 90 |
| ff_hot_slow_passives | 1.8 V | 0.935 | 0.845 | 90 |
<!-- end -->

Over the nine corners the rising threshold moves by one 5 mV step and the falling threshold by 15 mV, so the hysteresis stays between 80 and 90 mV in both ranges. Over mismatch the rising threshold spreads over 35 mV, well inside its window, and the hysteresis never falls under 80 mV. Both thresholds are resolved to the bench's 5 mV step, which is part of the sigma above. pg lags a falling vout by microseconds because its pull-down is about 12 nA, so on a fast discharge it falls well below the falling threshold, and at fs and 85 C, which is not among these corners, pg was seen to go high far below the rising threshold on a slow rise of vout.

## Start-up and surge

![Start-up at -8 dBm](img/start_8dbm.png)

From an empty 10 pF store at -8 dBm, typical corner, with 10 uA behind the switch and the reference on before the RF arrives, vout passes the rising threshold at 0.86 us, pg rises at 0.99 us and the switch connects the load. vout then climbs to 1.33 V at 2.2 us and settles at the clamp level, 1.26 V, by 2.5 us. This plot is drawn by `make start` from the start bench, at commit c8c9ab5. The start-up rows above (start_8dbm_time, pg_time and the holds) give the other powers and corners.

![Surge to +10 dBm](img/sheet_surge.png)

The surge runs step the source to +10 dBm in the 1.2 V range with no load, onto an empty store or after 1 us at -8 dBm from the steady presets, with a 10 ns edge or a 1 us envelope ramp. Each run ends 0.4 us after the edge. The peak of vout is 1.380 V (from -8 dBm, 1 us ramp) to 1.469 V (from -8 dBm, 10 ns edge). After the peak the clamp loop rings at about 6 MHz and settles at its level in the cases that start from -8 dBm and on the 1 us ramp onto an empty store. The 10 ns edge onto an empty store ends its 0.4 us while vout still swings (1.10 V at the end, after a 1.43 V peak), so that run shows the peak and not the settling. The device voltages of the same cases are the surge rows above: with a 10 ns edge the thin-oxide devices of the auxiliary chain see more than their budget before the limiter closes, which is on the open list. The 1.8 V range is not run here.

## Clamp level

![Clamp level against power](img/sheet_clamp.png)

The clamp bench (`benches/clamp.sp`) runs the whole circuit with no load, so the shunt takes everything the rectifier delivers above the level. Each run goes on from 2 us until vout has settled and reads the highest vout of its last 0.5 us.

<!-- begin clamp -->
| Corner | Available power (dBm) | 1.2 V range (V) | 1.8 V range (V) |
|---|---|---|---|
| slow_cold | -4 | 1.278 | 1.820 |
| slow_cold | 3 | 1.273 | 1.805 |
| slow_cold | 10 | 1.278 | 1.810 |
| fast_hot | -4 | 1.270 | 1.792 |
| fast_hot | 3 | 1.270 | 1.800 |
| fast_hot | 10 | 1.271 | 1.801 |
| tt | -4 | 1.272 | 1.805 |
| tt | 3 | 1.271 | 1.805 |
| tt | 10 | 1.273 | 1.804 |
<!-- end -->

The level moves by at most 8 mV in the 1.2 V range (1.270 to 1.278 V) and 28 mV in the 1.8 V range (1.792 to 1.820 V) over the three corners from -4 to +10 dBm. Every run settled within 5 us with at most 2.9 mV of drift, except slow_cold at -4 dBm in the 1.8 V range, which reached the bench's 5 us cap with 5.1 mV of drift at 1.820 V. The clamp rows above (clamp12, clamp18) are the worst levels at +10 dBm in the CI run, 1.2784 and 1.8100 V at slow_cold.

## What the threshold compensation buys

The compensation is judged on the rectifier alone, into 10 uA and the 10 pF store with no clamp (`benches/compare.sp`). These runs (commit 42593ce) are of the earlier chain, with 10u rectifying transistors, and are not rerun on the current one. The current chain's gain over it, each behind a match of its own, is in `runs/sizes/`. The chain is run once as built (allur_rect biased by allur_aux) and once with the same transistors, pumps and storage but each gate tied to its own drain and no bias chain. The plain chain exists only in that testbench. Each chain sits behind a match of its own: the pin was measured with `tools/impedance.py` at -8 dBm, typical, 10 uA, the match was solved with `tools/lmatch.py`, and the run was repeated until the match moved by less than 1%. This took three rounds for the plain chain, because its pin changes completely once the match lets power in. Behind the product's match the plain pin read 186 kohm and 0.074 pF and took 0.4% of the available power, so a shared match would make the comparison meaningless.

<!-- begin compare -->
| Chain | Sensitivity (dBm) | Output at -8 dBm (V) | Efficiency at -8 dBm (%) | Pin at -8 dBm | Match that fits this pin |
|---|---|---|---|---|---|
| threshold-compensated (allur_rect and allur_aux) | -11.0 | 1.520 | 14.58 | 2512 ohm, 0.232 pF | 55.3 nH, 0.325 pF |
| plain diode-connected transistors | -9.1 | 1.253 | 9.90 | 6063 ohm, 0.070 pF | 80.9 nH, 0.314 pF |
<!-- end -->

![Rectifier with and without threshold compensation](img/sheet_compare.png)

The matches in the testbench are 55.36 nH with 0.3243 pF (compensated) and 80.56 nH with 0.3154 pF (plain), both with a coil Q of 30. The last column is the match that the final -8 dBm run asks for, which agrees within 1%. Sensitivity is interpolated linearly in dB between the last power that did not hold 1.0 V and the next one up, so it is good to a few tenths of a dB. Note that the compensated chain here is the extracted layout and the plain chain a schematic without wiring capacitance, which favours the plain chain a little, and that without the clamp both outputs run on above 1.275 V.

At -8 dBm the compensation gives 0.27 V more output and 4.7 points more efficiency, and it moves sensitivity down by about 2 dB. The plain chain does better than its 0.7 V threshold suggests because its high-resistance pin lets the match raise the swing at the pin, and it pays for that with a larger coil and a pin that moves more with power (11.4 to 4.0 kohm from -12 to -4 dBm, against 4.0 to 2.5 kohm for the compensated chain from -12 to -8 dBm). The compensated chain was not run above -8 dBm here, so the comparison says nothing about higher powers, where the plain chain reaches 16.7% at -4 dBm.

## Layout

![Layout of allur_rect](img/allur_rect_layout.png)

The rectifier, allur_rect, is drawn by `layout/rect.py` and measures 173.7 by 97.7 um (0.0170 mm2). It is clean in DRC and LVS in the CI run of `signoff/allur_rect.toml`. The other blocks are not drawn yet, so the area of the whole front end is not known.

## What was run

`make datasheet` runs every sweep of this datasheet through `signoff sim` (configuration `benches/datasheet.toml`, records in `runs/datasheet/`, each part with a `run.txt` that names its command and commit), then `make datasheet-doc` writes the tables from the records with `tools/datasheet.py` and the plots with `tools/plot_datasheet.py`. The record of a newer CI run can replace the one above with `make datasheet-doc DATASHEET_CI=runs/NAME`, and `MODEL_CURVE=FILE` adds the Verilog-A model's curve at typical to the output plot once a sweep of the model has been run.

| Part | Record | Run | Not run yet |
|---|---|---|---|
| output, efficiency and input impedance against power | `runs/datasheet/sheet/` | tt, slow_cold and fast_hot: 12 powers at 10 uA, 6 at 20 uA (commit c28c768) | |
| compensated against plain chain | `runs/datasheet/compare/` | typical, the specification's corner for sensitivity, on the earlier 10u chain (commit 42593ce) | the current chain |
| power-good thresholds at the corners | `runs/datasheet/pg/` | the three sign-off corners and the six crossings, both ranges (commit a275f1b) | |
| power-good thresholds over mismatch | `runs/ci-5849e2b/` | 80 samples in CI | |
| start-up | `make start` at commit c8c9ab5 | typical, -8 dBm | |
| surge | `runs/datasheet/surge/` | typical, 1.2 V range, four cases (commit b2656f2) | 1.8 V range, other corners |
| clamp level against power | `runs/datasheet/clamp/` | tt (commit b2656f2), slow_cold and fast_hot (commit 986153b): -4, +3 and +10 dBm, both ranges | |
| model curve | | | the model (`model/allur.va`, `doc/model.md`) exists, but no sweep of it has been run for this plot |

The records of the current chain took 307 minutes of ngspice analysis time (the sum of each run's `rusage` time, which ngspice measures as elapsed time while the runs share the cores): 228 for the sweep at three corners (54 runs), 72 for the clamp levels (18 runs) and 7 for the surge runs. The steady runs of the whole circuit cost about 1.6 minutes per simulated microsecond, and the points near sensitivity and at -12 dBm run longest, 4 to 6 us. `make datasheet` runs every part again, the comparison included, which the current chain would first need new matches for, since `benches/compare.sp` still holds the earlier chain's. These records were made part by part with the commands in each `run.txt`, not by one run of `make datasheet`. The sweeps, clamp levels and surge waveforms predate the clamp's gate bleed (commit c8c9ab5). Between the CI runs of 5849e2b and 87b4e21, one on each side of it, no output or clamp-level row moved by more than 7 mV (clamp18 at slow_cold, 1.810 to 1.803 V) and no efficiency row by more than 0.02 points.
