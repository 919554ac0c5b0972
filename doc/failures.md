# Design failures

Each entry is a failure met while building ALLUR, with its cause and the fix taken. Open ones say so.

## Rectifier and auxiliary chain

- **Main chain at -0.06 V.** The auxiliary diodes took their gates from the bias nodes, which start at 0 V, so nothing conducted from an empty circuit. The auxiliary diodes are now thin-oxide (threshold about 0.35 V), which conduct before any bias exists.
- **Thick-oxide auxiliary diodes.** The same chain in thick oxide left vout at 0.44 V at slow_cold, -8 dBm. Thin oxide was kept, which costs voltage headroom at +10 dBm (see the open item below).
- **Auxiliary nodes at 40% of the rf swing.** Diodes of 1u by 1u and 30 fF coupling capacitors loaded 20 fF pumps, and b1 stuck near 0.37 V. The diodes are now 0.5u by 0.5u with 15 fF gate capacitors and 30 to 45 fF pumps.
- **Replica current of 2 uA.** A 1u replica behind 54 kohm took about 2 uA at tt, which the odd transistors would mirror backwards. The replicas are now 5u (width ratio 2) behind 300 kohm.
- **Auxiliary top node at 4.8 V.** The node above b5 that biases the last gates rose to 4.8 V at +10 dBm behind a thick-oxide clamp. A long thin-oxide diode to b5 now holds it about 0.6 V above b5. Without that top stage vload fell from 1.43 V to 1.29 V at tt.
- **b4 and b5 short at slow_cold.** Body effect on the upper thin-oxide auxiliary diodes left b4 and b5 0.25 to 0.3 V below their targets at -8 dBm. Larger pumps on auxiliary stages 3 to 6 (30 to 45 fF) lifted vload there from 1.22 V to 1.28 V, but b4 and b5 are still short. Open.
- **+10 dBm stress.** With vout held at 1.9 V, the rf pin swings 2.8 V in the first 80 ns, before the gates are biased, and 1.46 V in steady state. The top pump node n7 then reaches 4.59 V to the bulk, gate g8 3.88 V, and the thin-oxide auxiliary diodes 3.38 V of VGS. Open: it needs an rf limiter that leaves -6 dBm at fast_hot alone, or a chain that loads the pin harder at high power.
- **Odd gates above their replica.** The odd gate resistors started at bk, so each odd gate sat I x 300 kohm above its replica's gate, and the odd transistors reversed up to 1.30 uA at -6 dBm, 20 uA, fast_hot (0.5 uA limit), which the replica current alone did not show. The resistors now start at the replica's gate, and the steady bench prints each odd transistor's reverse current (runs/stage).
- **b1 raised alone.** Feeding b1 from the first auxiliary node through 1.2 Mohm lifted it from 0.36 to 0.50 V and the first step from 0.151 to 0.214 V, but the second step fell from 0.304 to 0.248 V, for about 0.02 dB at -10 dBm, tt. Near sensitivity the output follows the auxiliary chain's whole height. Kept, since it is neutral. A thick-oxide A1, a 60 fF first pump, 30 fF on b1 and A2's gate from b1 all left b1 lower (scratch block runs).
- **Bulks in isolated p-wells.** Bulks on the lower DC node gained about 0.28 dB at -10 dBm, tt, behind their own match, and signoff's extraction cannot carry the kit's isolbox. Not taken (runs/bulks).
- **Halved gate resistors.** With 300 fF gate capacitors, 150 and 300 kohm gate resistors lost the whole 0.27 dB that the larger capacitors gained (runs/sizes). The gate networks keep 300 and 600 kohm and run at about 100 ns.
- **Larger chain behind the old match.** The 20u chain with 300 fF adds about 0.06 pF to the pin, and behind the -8 dBm match pg_time at slow_cold read 1.357 us. Behind the match solved at the sensitivity point it reads 0.819 us (runs/match).
- **Auxiliary pumps three times larger.** The 30 mV seen at -10 dBm came from a whole-circuit run behind a shared match, which the added pin capacitance retuned. Behind its own match the change loses 0.08 dB (runs/sizes).
- **Model fit under the planted gate fault.** With the 20u chain the faulted block run still moved 0.23 uA at the fit's 2.5 us cap, so the bench gave no figure and the fault counted no catch. The cap is 4 us. With it every faulted block run settles (runs/model-fault-20u), but the fitted chain still delivers 18.1 uA into 1.25 V at -8 dBm, above rect_current_8dbm's 12 uA, so the fault is now caught by the model's own sensitivity (row model_sens: -9.75 dBm faulted, -11.50 dBm clean, limit -10.75 dBm).

## Sensitivity

The specification's stretch row asks for -12 dBm or lower at tt. The chain of commit cd096cc read -10.0 dBm (CI run of 28af42b). Each attempt below is weighed behind a match of its own, and the whole-circuit figure comes from the sensitivity search (`tools/sens.py`) on the extracted rectifier.

- **Attempt 1, sizes.** A sweep of width, pump and gate capacitance at -10 dBm, tt (runs/sizes): 20u transistors with 300 fF gate capacitors gained 0.42 dB on the schematic and 0.44 dB extracted; width alone peaks near 20u (+0.15 dB) and the pumps do not matter between 0.45 and 0.9 pF. Kept.
- **Attempt 2, the first stage.** b1 fed from the first auxiliary node lifted it from 0.36 to 0.50 V but gained about 0.02 dB (runs/stage), since near sensitivity the output follows the auxiliary chain's whole height. Kept as neutral; the odd gates on the replica's gate, needed for the reverse current, are part of the same run.
- **Attempt 3, bulks on DC nodes.** Isolated p-wells gained 0.28 dB behind their own match (runs/bulks), and the sign-off extraction cannot carry the kit's isolbox. Not taken.
- **Attempt 4, the match at the sensitivity point.** Solved at -11.25 dBm, tt, on the extracted 20u chain (runs/match): 77.7% of the available power reaches the pin, against 52.8% behind the earlier -8 dBm match. Sensitivity -11.25 dBm (1.0138 V at 10 uA; -11.5 dBm gives 0.977 V, 0.23 V/dB there). Kept.

Best figure: -11.25 dBm at tt, 0.75 dB short of the row, in the CI runs of 5849e2b and 0ac34b8 with b1 fed through 300 kohm (1.0100 V into 10 uA; -11.5 dBm gives 0.9743 V). What is left is mostly outside the chain: the Q = 30 coil passes at most about 78% of the available power into a 2.9 kohm pin, the circuit around the rectifier takes 1.08 uA at 1.0 V (11% of the load; gating it until vout nears the clamp level is worth about 0.03 dB), and the p-well bulks' 0.28 dB needs an extraction that carries them. Open.

## Clamp

- **Fixed zero cannot compensate the loop.** The gate and the 10 pF store are both integrators and the shunt's gm moves about 700 times from 1 uA to 5 mA, so a series-RC zero gave 5 degrees at 5 mA. Miller compensation from vout to the gate (2 pF behind 80 kohm) with 6 pF from gate to ground now gives 66 to 88 degrees.
- **Adaptive tail too strong.** A replica at 1/50 of the shunt raised the OTA's gm with the shunt current and put the crossover on the divider's own pole (5 to 10 degrees at 5 mA). The replica is now about 1/20000 of the shunt, which gives up most of the fast response to a power drop.
- **Nulling resistor of 1 Mohm.** Above 1/(Rz Cm) the Miller path was only a resistor (5 degrees at 5 mA). 80 kohm is used.
- **Divider tap pole.** The clamp string's own capacitance puts a pole near 1.5 MHz at tt and 0.5 MHz at slow_cold. The crossover is kept under 100 kHz at 5 mA.
- **Wide input pair.** A 20u by 0.5u pair on a 50 nA tail slewed the gate at 7 mV/us and left the shunt leaking 0.4 to 0.5 uA at 1.10 V, fast_hot, 40 us after a start-up ramp. A 2u by 8u pair on 100 nA leaks 30 nA.
- **Strong gate pull-down.** 25 nA against a 50 nA tail gave 35 mV of offset and a 1.97 V clamp in the 1.8 V range. The pull-down is about 6 nA.
- **Three-diode limiter.** It leaked 0.26 uA at 1.10 V and several uA at 1.83 V at fast_hot. Four diodes of 50u are used.
- **Crowbar alone.** The RC-triggered crowbar let go after about 13 ns with nothing holding vout, and the peak reached 3.40 V at tt on a 10 ns edge. A mirror now hands 1/5 of the crowbar current and 1/12 of the limiter current to the shunt gate (peak 2.16 V at tt on the stand-in source), and 270 kohm across its PMOS diode keeps limiter leakage at fast_hot out of the gate.
- **Falling-edge pull-down.** A gate pull-down triggered from the crowbar node fired only 15 ns into a power drop, when vout was already at 0.6 V. Removed.
- **Power drop from +10 dBm.** When the input falls, the shunt keeps its 2 to 3 mA until its gate falls about 0.2 V, which the OTA does at about 10 mV/us. On the stand-in source vout falls to 0.09 V in the 1.2 V range and 0.72 V in the 1.8 V range, and the gate then sits high with no OTA headroom for about a millisecond. Open.
- **Rectifier current at +10 dBm.** The shunt was sized for the 1.5 to 3 mA that the plan expected, but the matched rectifier gives only 0.19 to 0.25 mA into the clamp level. A clamp bench preset for 2.8 mA left vout at 2.1 V in its window. The bench now presets the gate from a copy of the shunt held at 0.2 mA at the run's corner.
- **Range switch off at slow_cold.** The thick pass switch from t12 to the OTA input had 0.58 V of gate drive at 1.1 V, which is below its threshold at slow_cold, so the OTA input floated, the start-up ramp coupled it up and the OTA walked the shunt gate up (95 uA at 1.10 V with a 3 pF gate). A 2.5 nA sink on the input then broke the loop at slow_cold instead. The OTA now reads t12 directly, and the 1.8 V range grounds a node seven units up the string (9/27, 1.80 V).
- **Power drop in the 1.2 V range.** With 6 pF on the gate the 0.21 coupling from vout released the shunt too slowly and pg fell to 0.78 V at tt. 3 pF (coupling about 0.3) holds pg above 0.86 V at every corner, once the floating input above is gone.
- **Start-up coupling at fast_hot.** The 0.21 coupling from vout to the gate lets shunt and crowbar draw 1.05 uA during a 0.5 us ramp to 1.0 V at fast_hot. More gate capacitance fixes that but raises the 1 us surge peak at slow_cold to 3.45 V, so it was left.

- **Class-A OTA after an overshoot.** With a 100 nA tail the Miller capacitor lets vout approach the level at the OTA's output current over 2 pF, about 0.2 V/us, and vout was still 1.36 V at 1 us on a 150 uA step. A replica of the shunt at a tenth of its width now adds a tenth of the shunt current to the tail, so the OTA has microamps whenever the shunt carries current, and nothing when it is off.
- **Sensing-pair boost.** A separate 50 nA pair on t12 and vref, mirrored up 160 to 400 times into the tail, gave at most 2 uA, and its 40u output mirror took about a microsecond to move at those currents. vout still reached 2.2 V on a 150 uA step at tt. It is replaced by a flipped follower that holds w one VGS below vref and a thin NMOS on t12 whose current grows e-fold per 35 mV above vref. The part above a dead zone of twice the follower current is mirrored 20 times straight into the shunt gate, which brings the same step to 1.73 V on the current-fed test.
- **Boost recovery pumped the gate.** With a 1u diode and a 50 times output mirror, the diode node fell to 0.1 V during the boost and recharged slowly through the diode itself, and the mirror copied that recharge into the gate (about 3 pC), so vout fell to 0.69 V after a 150 uA step. A 2u diode with a 20 times output keeps the recharge small.
- **Boost on at balance.** A dead zone of 1.2 times the follower current let the boost conduct at balance, because the sensing device sits at a higher drain voltage and carries 1.3 to 1.6 times the follower's current there. The light-load phase margin fell to 17 degrees at fast_hot in the 1.8 V range. Twice the follower current gives 84 to 89 degrees.
- **Tap creep after an overshoot.** The 8u by 2u input device's gate sits on t12, and its tail moves 0.3 V when the adaptive tail turns on, so the tap kept 1 to 2% of charge error that the 4 Mohm string took microseconds to remove. vout drifted 4 to 11 mV in the settled window. The pair is 4u by 1u, and the tap capacitors were trimmed in an AC run until the high-frequency ratio stays within 0.3% of the DC ratio in both ranges, with a range-switched 100 fF on t12 for the 1.8 V range.
- **Slow pbias line.** The tail gates tie pbias to vout, so on a start-up ramp the line sat near vout and the 50 nA branch needed microseconds at slow_cold to pull it down. The clamp then had no tail, and vout rose to 1.67 V at -6 dBm before the clamp acted. The boost's sources are short units (5 um2 of gate instead of 120 um2), and 200 fF from pbias to gnd holds the line low on a ramp, so the diode sets it within nanoseconds.

- **Boost dead zone at light load.** With a dead zone of twice XF1's current in both ranges, the boost started about 22 mV of t12 (47 mV of vout) above the level in the 1.2 V range, where XFS carries only 1.07 times XF1's current at balance. At -8 dBm the rectifier has a few uA to spare at the level, so vout sat 45 to 60 mV above it while the 50 nA class-A tail moved the gate at about 4 mV/us: the steady run at -8 dBm, tt drifted 11 mV per 0.4 us at 3 us and was still 17 mV above the level at 8 us. The dead zone is now four units in the 1.2 V range and six in the 1.8 V range (XFS carries 1.45 to 1.58 times XF1 at balance there), and the gate reaches its operating point about 1.5 us after vout passes the level. The light-load phase margin stays at 70 degrees or more. A 40 times boost mirror was also tried: the approach was faster, but vout undershot to 1.259 V at tt and its tail back to the level was slower, so 20 times was kept.

- **Shunt gate before the RF arrives.** With the RF off and the reference on, vout sits at 0 V and leakage from the OTA's vref-driven gate floated the shunt gate to 0.19 V at slow_cold. On the -6 dBm ramp the Miller capacitor lifted it to 0.67 V before hys could drive the hold NMOS (0.46 V of hys at 0.66 V of vout), and the shunt drew 10.9 pC before power-good, more than the store holds at the rising threshold. pg_time read 1.091 us at slow_cold and 1.005 us at tt and -40 C, and at fs and -40 C vout stood at 0.6 V with no power-good. The start bench had run under uic, where the gate starts at 0 V, and read 0.826 us. It now starts from the RF-off operating point. A bleed from nbias on the gate alone held it at gnd, but the OTA then needs an offset to supply the bleed, and pm_light at fast_hot fell from 71.2 to 64.0 degrees. The bleed is two 0.5u by 8u in series, inside the model's length range, with a matching sink on mir: pg at 0.780 us at slow_cold, 0.650 us at tt and -40 C and 0.625 us at fs and -40 C, 0.03 pC through the shunt before power-good at slow_cold, and pm_light 71.0 degrees (runs/start-op).

## Limiter

- **Stacked thin-oxide auxiliary diodes.** Two thin diodes in series in each auxiliary position, both gates on the compensation node, gave 2.669 V of thin-oxide VGS against 2.690 V, but 2.988 V of VDS against 2.763 V and 3.474 V on thick devices against 3.409 V (tt, empty store, 10 ns edge, 1.2 V range), because the midpoint follows the low terminal. Dropped before a start-up run (runs/sizes/checks).

- **Detector that never tripped.** A 40u by 4u detector's gate capacitance sat across the lower divider capacitor and k fell from 0.55 to about 0.14. Four copies of the 2u by 4u bias diode give k = 0.73 with 250 fF and 80 fF, measured on the divider alone.
- **Switch too weak.** An 80u switch with a 5 times mirror reached only 0.64 V of gate at +10 dBm. A 200u switch with a 16 times mirror and 400 kohm holds the negative peak near 1.0 V in the 1.2 V range.
- **Top rectifier gate at slow_cold.** With an 8 times mirror the pin settled high enough at slow_cold that the rectifier carried 175 to 210 uA into the 1.2 V clamp level, and the top rectifier transistor's gate-to-bulk voltage reached 3.37 to 3.42 V. A 16 times mirror lets the pin settle closer to the detector's onset (3.26 V in the clamp bench at slow_cold).
- **One threshold for both ranges.** With the same settling point the rectifier delivered 120 uA into 1.8 V at tt and up to 64 uA at slow_cold, where the top gate reached 3.34 V. A 60 fF leg switched onto x raised k to 0.86 in the 1.8 V range, but its switch sat in series with the RF and dissipated about 20 uW at -8 dBm, slow_cold (out_8dbm 0.94 V there). The range switches now sit on DC nodes: the mirror diode halves and the pull-down grows by half in the 1.8 V range.
- **Rectifier current into 1.8 V is a cliff.** At slow_cold the rectifier's current into 1.8 V goes from 5 uA to 64 uA for about 5 mV of pin amplitude, so a limiter that regulates the amplitude alone cannot hold it in between. The clamp now feeds a copy of its shunt current into the limiter's switch gate, which regulates that current instead.
- **Filtered detector gate slowed power-good.** A 2 Mohm and 0.5 pF filter from nbias to the detector gates drew about 0.3 pC from the 50 nA line during start-up. Power-good came 0.33 us after vout crossed its threshold instead of 0.14 us, and the held clamp let vout reach 1.66 V at -6 dBm. The detector gates sit on nbias directly.
- **10 ns edge.** The detector, its mirror and the 0.3 pF switch gate need 6 to 8 ns from the threshold to close the switch, while the pin rises about 0.2 V/ns during a 10 ns edge, so the pin reaches about 2.0 V before the limiter acts. Three faster detector and driver variants gave 1.97 to 2.00 V. Open.
- **1 us ramp in the 1.8 V range after one threshold.** With the detector at one threshold for both ranges, the 1 us ramp from -8 dBm at slow_cold in the 1.8 V range takes the top rectifier gate to 3.345 V (CI run of 0db38b2), where the detector's 1.8 V range gain had held it under 3.3 V. Attempt 1: as much shunt copy again in the 1.8 V range (3/10 in all) gave 3.343 V (scratch run of the surge bench), so the shunt copy does not set it. A surge run with every node kept showed why: during the ramp vout climbs about 1.3 V/us, the shunt gate follows only through the 2 pF Miller capacitor (0.2 to 0.5 V), and the level boost does not start until t12 stands about 60 mV above vref, at 1.97 V of vout, after which the limiter and the clamp take turns for the rest of the ramp. Attempt 2: five dead-zone units in the 1.8 V range instead of six, 3.309 V (vout peak 1.96 V). Attempt 3: four units in both ranges, so the boost is already on at balance in the 1.8 V range: 3.265 V, but pm_light in the 1.8 V range fell to 38.0 degrees at fast_hot and 41.5 at tt against 45, as the boost adds its gain to the loop at light load (scratch runs of the surge, clamp and loop benches). Neither is kept, and the case stays open at 3.345 V.

- **Replica current at +10 dBm in the 1.2 V range.** With the pin held near 1.0 V and vout at 1.27 V, the auxiliary chain lifts the bias nodes so far that b5's replica carries 1.28 uA at tt (1.21 to 1.22 uA at the other corners), and the odd transistors would mirror about twice that backwards; the 1.8 V range stays under 220 nA. The clamp took 116 uA there. Attempt 1: the limiter at its 1.8 V range settings (gain 32, 600 kohm) in both ranges lowered it to 899 nA at tt. Attempt 2: a copy of the shunt current into the limiter's switch gate, a tenth of the shunt: 30 uA into the clamp and 305 nA at tt; three tenths: 23 uA and 248 nA at tt but 271 nA at fast_hot, because the closed switch with 1.5 pF could not pull the pin any lower. Attempt 3: the same copy with a 2.5 pF detuning capacitor, 9 to 12 uA into the clamp and 70 to 80 nA at tt and fast_hot (scratch runs of the clamp bench), but the two loops rang at about 5 MHz for 1.5 us after the +10 dBm edge of the drop bench, and vout still crept 16.8 mV over 0.4 us at 1.6 us. Kept: a copy of 3/20 with the 2.5 pF capacitor (1/10 gave 243 nA at fast_hot, 2/10 121 nA and 5.3 mV of creep at 2 us in the drop bench), and the drop's step at 2 us in both ranges.
- **Top rectifier gate at slow_cold in the 1.8 V range.** In the clamp bench's settled window the rectifier carries 72 uA into 1.8 V and the top transistor's gate to bulk reaches 3.35 V. Attempt 1: 800 kohm of driver pull-down in the 1.8 V range instead of 600 kohm gave 3.23 V, but vout had not settled by 5 us at slow_cold (1.82 V) and the rectifier gave only 0.08 uA at fast_hot. Attempt 2: an eightieth of the shunt current into the switch gate, 47 uA and 3.24 V. Attempt 3: three tenths of the shunt current and the 2.5 pF detuning capacitor, 7 uA and 3.10 V, with the detector back at one threshold for both ranges (scratch runs of the clamp bench). The design keeps a copy of 3/20 (see the replica entry above).
- **1.8 V range short of its level at ss, -40 C, fast passives.** With the detector's 1.8 V range settings (gain 32, 600 kohm) the pin was held below what the rectifier needs for 1.8 V there, and vout reached only 1.40 V at +10 dBm, still rising at the 5 us cap (runs/crossings). With the shunt copy holding the current into the clamp, the detector needs no range switching, and at its one threshold vout settles at 1.805 V there by 2.5 us.

## Detector and switch

- **pg glitch on a fast ramp.** A 20u output PMOS coupled vout into pg (0.65 V on a 20 ns ramp to 0.92 V). The PMOS is now 6u with 37 fF from pg to gnd, and the glitch is about 0.1 V.
- **Mirror output overstressed.** The comparator's low level sits near vref minus the pair's VGS (about 0.25 V) at every vout, so the thin mirror output saw 2.25 V of VDS at 2.5 V. A thick PMOS cascode with its gate on gnd now sits between the mirror and cout.
- **Thick mirror loads.** They left no headroom for the pair at slow_cold, and pg went high at 0.3 to 0.6 V of vout. Reverted.
- **pg high at 0.33 V, fast_hot.** The thin input device out-pulled the thick cascode at low vout. A thick NMOS in series with the tail, its gate on vout, now keeps the tail off until vout can drive the thick devices.
- **Slow detector.** cout carried about 100 fF on a 200 nA tail and the delay was 340 to 400 ns. Smaller mirror, cascode and output devices, a 250 nA tail and a 12 nA pull-down give 119 ns at slow_cold. A capacitor pair on the tap (384 fF to vout, 182 fF to gnd, a little under the 18/28 ratio) keeps the tap from lagging on its 4 Mohm string.
- **Fast edge to 2.5 V.** On a 10 ns or 100 ns step of vout from 0 to 2.5 V the comparator is caught with pg low, the vref-side input turns off, and its drain rises to vout, so it sees 2.03 V of VGD and 2.31 V of VDS at slow_cold for about 0.5 us. Cascodes on the pair starved it at low vout and pg went high at 0.5 to 0.7 V. Open.

## Bias

- **Kick switch well.** The kick switch had its well on the kick node, which is reset to 0 V after power-good while ibias sits near 0.55 V, so the drain junction forward-biased into the reference. The well is on vout.
- **Slow bias line.** nbias carries about 0.3 pF of mirror gates and the 50 nA reference charged it in microseconds, so the detector's tail was starved and power-good came 0.57 us after vout crossed the threshold (pg_time 1.13 us at tt). A 216 fF capacitor from vout now charges the line while vout rises, and pg_time is 0.66 us at tt and 0.77 us at slow_cold.

## Benches

- **Operating point under presets.** The steady bench's operating point with the store and n2 to n6 preset failed in gmin and source stepping, and ngspice fell back to a transient operating point without the presets (vout started at -0.15 V). For a while the bench started its transient with `uic` instead (see the next entry). With `.options rshunt=1e11` (about 10 pA per node at 1 V) the operating point converges with the presets held at every corner and crossing, where 1e12 still failed in 7 of 90 preset cases at tt. Every preset bench prints preset_err_mv, and a project row holds it to 20 mV.
- **Presets shared away under uic.** The kit's cap_cmim has 55 mohm in front of an inner plate node, which starts at 0 V under `uic`, so `.ic v(vout)=1.08` was shared into the empty 10 pF store within a picosecond (0.06 to 0.07 V after 1 ps, runs/presets). The steady and sensitivity figures were start-up runs read at 2.5 to 3 us. The presets are now held during the operating point, so inner plates charge too.
- **`op` ignores `.ic`.** A bare `op` does not show whether the presets held, so the presets are checked 1 ns into the transient.
- **Sensitivity points not settled.** At 3 us no point from -12 to -7 dBm was settled (7.8 to 17.4 mV of drift), because the bias chain creeps for microseconds, so the search never found a point that held. Points now run 6 us, and a point that still moves counts as not holding.
- **Longer time steps.** Maximum steps of 40 and 50 ps ran slower than 25 ps and moved vout by 5 mV. 25 ps is kept.
- **CI time.** The whole CI run took 35 to 36 minutes and about 250 CPU-minutes before the model bench and the faults, and 43.6 to 46.4 minutes and 254 to 270 CPU-minutes with them (commits a51db65 and 28af42b), against 30 minutes and 193.5. The longest runs are the two sensitivity points and the steady runs at slow_cold, which go on to their 10 us cap. From a store preset near its settled value the bias nodes start from their DC state near 0 V and need about 1 us to build up, so with the 10 uA load the store first drops (1.0 to 0.69 V in 0.5 us at -10 dBm, tt) and then recharges on the little current that the chain has to spare near sensitivity, still 2.9 mV per 0.4 us at 10 us. The pg bench now takes steps of up to 200 ns (runs/pgstep), a third of its time. Attempt 1: 50 ps steps on the steady bench at tt ran 11% slower and read vload 12.6 mV low. Attempt 2: reltol 1e-3 made the steady run at fast_hot 12% faster but the clamp run at tt 17% slower, with the same vout. Attempt 3: auxiliary pump capacitors of twice the area, or three times in the top four stages, raised vload at -10 dBm after 5 us from 0.942 V to 0.982 and 1.012 V, but it still moved 8.7 and 6.3 mV per 0.4 us, so the runs would still go on for microseconds (scratch runs). None is kept. Open.
- **Loop bench operating point.** With 5 mA forced from a current source, the operating point ran away at slow_cold. A nodeset on vout fixes it, and the source is stepped four times so that the shunt carries exactly the row's current (one step left 0.53 uA instead of 1 uA at fast_hot).
- **Presets under uic.** Starting the clamp, drop and surge benches with `uic` stopped at t = 0 (timestep too small), because the inner plate of each cmim starts at 0 V while the node it faces is preset. These benches then started from an operating point with vout held through a bench switch for the first 0.4 us, and the clamp gate through a second switch and a servo. Both switches are gone: the operating point holds the store and n2, n4, n6 only.
- **Bench defaults.** A deck's own `.param range18 = 0` is written after the sign-off parameters at the top of a run, so it would hide the row's value. The sign-off command writes the row's parameters again at the end of the deck, where they win, and the defaults only serve the mismatch rows, which give no range.
- **Operating point with presets in the 1.8 V range.** With .ic on vout between 1.2 and 1.5 V in the 1.8 V range, the operating point fails gmin and source stepping at tt, and ngspice falls back to a transient operating point that drops the presets (vout then starts near 0.2 to 0.6 V). The cells of the design before the limiter fail the same way. Convergence moves with the preset value, for example 1.15 V and 1.71 V converge at every corner. Open: a bench that presets by operating point has to check that it converged.
- **Steady bench under uic.** The steady bench's uic start stops at t = 0 (timestep too small) with the limiter and the clamp's Miller capacitor on a preset vout, and without the 3 pF gate capacitor that the earlier clamp had. Open: the steady bench needs its presets through an operating point, as the clamp and drop benches have.
- **Sensitivity figure.** The sensitivity command read vload_v only from a line that ended after the number, and the measure line carries from= and to=, so every point failed. It now reads the number wherever the line goes on.

- **Surge ramp from -8 dBm.** The surge bench passed its edge to the source as `tedge2={tedge}`, but on that instance line tedge names the source's own parameter, which the same line had set to 10 ns. Every "1 us ramp" from -8 dBm ran a 10 ns edge, and both rows of a pair gave the same figures (a four-line deck in ngspice 45 shows the shadowing). The edge now goes in under its own name, tsurge.
- **Fixed run lengths.** A fixed window read a transient at one corner and wasted time at another: at -8 dBm the steady run settled by 4 us at tt and fast_hot, while at slow_cold vout was still rising 8 mV per 0.4 us at 5 us. The steady, start and clamp benches now pause at a first end and go on 0.5 us at a time until the figure moves less than 3 mV over 0.4 us and the clamp gate less than 10 mV, up to a cap, and print where they stopped (settle_us). The gate test came after a steady run at tt stopped at 3 us on a vout that stood still at the top of its overshoot while the gate was still coming up.
- **Drop step at 2 us with the 20u chain.** With the stronger chain the clamp takes longer to reach its level in the 1.2 V range: vout still rose 7.9 mV at slow_cold and 6.1 mV at tt over the 0.4 us before the step at 2 us (drop_from_settled, 5 mV; run of c104cd7, `signoff run --only spec`), where the clamp bench settles by 2.5 us. The step now comes at 2.5 us.
- **Drop from an unsettled clamp.** In the 1.8 V range the +10 dBm phase of the drop bench first sags (the limiter holds the pin while the bias nodes build up) and then overshoots 1.8 V, so at 1 us, where the step came, vout was still moving 0.5 V. The step now comes at 1.6 us in the 1.2 V range (at 1.2 us vout still moved 6 mV over the last 0.4 us at tt with the 10 uA load), where the drift before the step is a row. In the 1.8 V range the clamp settles from its start-up overshoot with a time constant of about 0.5 us at tt and longer at slow_cold (17 mV of drift at 3 us there), so the step comes at 2 us with vout still 20 to 45 mV above its level and falling; the drift is printed. Open: a faster settling of the 1.8 V range after an overshoot. The end row asks only that vout has stopped falling, since after the step it either recovers (1.2 V range) or falls towards the rectifier's own -8 dBm output (1.8 V range).

## Layout

- **Straight rhigh bars.** Gate resistors of 110 and 220 um drawn straight would have set the tile height. They are bent PCells, and the schematic gives the PCell's own l and b (21.46u with b=4, 23.84u with b=8), which the kit model gives within 0.01% of the straight values.
- **Preset of the rectifier bench.** With vout alone held, n2 to n6 and the bias nodes started empty and vout sagged to about 1.03 V, still drifting 63 to 67 mV. The bench holds n2, n4, n6, b1 to b5 and the auxiliary top node near their settled values at slow_cold during the operating point.
- **Rectifier bench behind the product's match.** When the product's match moved to the sensitivity point (59.14 nH, 52.2 fF), the rectifier's own bench kept it through the shared source. The rectifier alone lacks the limiter's and the wiring's 0.18 pF on its pin, so behind that match it read 3310 ohm and 0.287 pF, was detuned, and gave 0.890 V at fast_hot and 1.028 V at tt at -8 dBm, with 5.6 mV of drift at slow_cold from presets of the earlier chain (CI run of 5849e2b: allur_rect SIGNOFF FAIL on rect_out and rect_settled). The source now takes the match as a parameter, and the rectifier bench has one solved for its own pin at -8 dBm, tt (55.16 nH, 0.2661 pF), with its presets at the slow_cold heights of a 12 us run behind it (runs/match).
- **Layout picture.** A standalone LayoutView zooms to a default viewport, which left a square picture with white margins. The picture is saved with the cell's bounding box.
- **Stale fault patch.** After the tile placement was rewritten, the patch's context lines no longer matched `layout/rect.py`. It was regenerated, and must be whenever those lines change.
- **Plate order of the pump capacitors.** Moving the bottom plate's 4.5 fF from each pump node to rf lowered the rectifier's output from 1.5095 V to 1.5065 V at tt, because the input match is fixed, so rf stays on the top plate.
