# ALLUR architecture

ALLUR turns 900 MHz RF power into the start-up supply of a power-management chip in IHP SG13G2. A four-stage Dickson chain of thick-oxide NMOS diodes charges the output store. Each rectifying transistor's gate is held about one threshold above its drain by a bias node that an auxiliary chain supplies through rhigh resistors, so the chain conducts at input swings well below the 0.7 V threshold of sg13_hv_nmos. A shunt clamp holds the output near 1.275 V or 1.80 V, a power-good detector watches its own divider string, and a PMOS switch hands the output to the load once power-good is high. Nothing in ALLUR is clocked, because at start-up nothing is powered to run a clock.

```
 50 ohm     L-match (bench)          ALLUR
 source ---[ L, Q=30 ]--+-- rf --+--> allur_rect ---------+---- vout ---[allur_switch]--- vload --> load
          (with one C)  |        |     ^ b1..b5 (bias)    |      |             ^      |
                       gnd       +--> allur_aux ----------+   allur_divider     |      hys (to divider)
                                                          |   tap t12 t18       | pg
                                 vref, nbias, pbias ----> allur_clamp (OTA + shunt to gnds)
                                 vref, nbias -----------> allur_pgdet (comparator, inverter) --> pg
                              ibias --> allur_bias --> nbias, pbias
```

## Blocks and ports

Every block is one hand-written SPICE subcircuit in `cells/NAME.sp`, with its ports in the order below.

| Cell | Ports | Contents |
|---|---|---|
| allur | rf gnd gnds vout vload pg range18 vref ibias | top level, wiring only |
| allur_rect | rf gnd vout b1 b2 b3 b4 b5 | D1 to D8 (sg13_hv_nmos, bulk on gnd), pump capacitors from rf to the odd nodes, storage on n2, n4, n6 and vout, gate resistors and capacitors, one replica diode per bias node behind its current limit |
| allur_aux | rf gnd vout b1 b2 b3 b4 b5 | auxiliary Dickson chain of small self-compensated diodes, feeding b1 to b5 |
| allur_divider | vout gnd tap t12 t18 hys | two rhigh strings: the detector string with the hysteresis switch, and the clamp string with the range taps |
| allur_clamp | vout gnd gnds t12 t18 range18 vref nbias pbias | five-transistor OTA with adaptive tail, range switches, wide sg13_hv_nmos shunt from vout to gnds, compensation, weak gate pull-down, RC-triggered crowbar and static limiter |
| allur_pgdet | vout gnd tap vref nbias pg | five-transistor comparator on one fixed tap, ratioed output inverter |
| allur_switch | vout gnd pg vload hys | inverter driver (its output, high while pg is low, is hys) and sg13_hv_pmos switch, bulk on vout |
| allur_bias | vout ibias gnd nbias pbias | diode-connected NMOS that sinks the 50 nA reference, and a mirrored branch that makes pbias |

`range18` is a strap, tied to vout for the 1.8 V range and to gnd for 1.2 V. `gnds` is the return of every path in the clamp that sinks current from vout (shunt, crowbar, limiter and the small replica), so the benches measure the clamp's sink current apart from the quiescent current. `vref` (0.6 V) and `ibias` (50 nA into the pin) come from the chip's nanopower reference.

## Rectifier and threshold compensation

Nodes run n0 = gnd, n1 (pump capacitor to rf), n2 (storage), up to n8 = vout. Transistor Dk conducts from n(k-1) to nk, so odd transistors have a DC drain and an RF source, and even ones an RF drain and a DC source. The ideal output is 8 (Vp - Vd).

Bias node bk sits one replica gate-source voltage above n(2k-2), and b5 one above vout. Each replica is a diode-connected sg13_hv_nmos from bk to its DC node, fed from the auxiliary chain through a current limit, so bk tracks the threshold over process, temperature and body effect. The limit keeps each odd transistor's reverse current (width ratio times replica current) under 0.5 uA at every corner and power.

The odd transistor D(2k-1) takes bk through at most 600 kohm of rhigh, with about 150 fF of cmim from its gate to n(2k-2) to hold the gate still at RF. The even transistor D(2k) takes the midpoint of bk and b(k+1) through two equal rhigh resistors, which is its drain's DC level plus one replica VGS, and its RF through a coupling capacitor from n(2k-1). Gate-network time constants stay under 60 ns at typical.

The auxiliary chain carries little current once settled, but must charge every bias node and its gate capacitors quickly: about 0.7 pC for b1 to b4 within 150 ns is microamps on average. So the auxiliary stages charge the bias nodes directly, and the current limit sits only in series with each replica, bounding the reverse current without bounding the charging current. The odd-gate network (at most 600 kohm and about 150 fF) must still meet the 60 ns time constant, so its resistor or capacitor is cut to fit. The chain must start by itself, so its diodes are thin-oxide (0.5u by 0.5u, threshold about 0.35 V), which conduct before any bias exists, and are compensated from their own outputs and the next node up through rhigh. It has six stages: b1 to b5 and a top node, held about 0.6 V above b5 by a long thin-oxide diode, that biases the last gates. Thin oxide does not hold the +10 dBm stress (3.4 V of VGS seen with vout at 1.9 V), which stays an open item. The main chain uses 10u by 0.45u transistors, 0.6 pF pumps and 1.2 pF storage on n2, n4 and n6, and 5u replicas behind 300 kohm. From an empty circuit at -8 dBm every bk reaches 90% of its target at every corner, and at -6 dBm at slow_cold it settles within 150 ns.

## Divider, clamp and detector

The divider holds two strings of 34 equal rhigh units each (about 4 Mohm, 250 nA at 1.0 V per string), every unit a separate instance. The detector string gives `tap` at 24/34 (0.85 V falling threshold). While hys is high an NMOS shorts its bottom six units, which moves the tap to 18/28 and the rising threshold to 0.93 V. hys gives that NMOS the whole of vout as gate drive. The clamp string gives t12 at 16/34 (1.275 V), which the OTA reads directly, and t18 seven units up from gnd. In the 1.8 V range a thick NMOS in the clamp, gated by range18, grounds t18, and t12 then sits at 9/27 of vout (1.80 V). The clamp string has no other switch, so hys leaves the clamp level alone, and no switch sits in series with either amplifier's input, because a pass device on a 0.6 V tap has almost no gate drive at slow_cold.

The clamp OTA has a thin-oxide PMOS input pair (2u by 8u), a grounded NMOS mirror and a 100 nA thick-oxide PMOS tail from pbias. Its output swings from 0 V to the pair's source and it works from about 1.15 V of vout. A 6 nA pull-down keeps the shunt off below that. The rectifier gives only 0.19 to 0.25 mA at +10 dBm into the clamp level, but the shunt (1500u by 0.45u) is sized for the 5 mA of the stability row at slow_cold.

The OTA alone slews the shunt gate at about 10 mV/us, while vout moves at up to 0.2 V/ns during a +10 dBm surge or a sudden drop in power. Fast cases are handled apart from the loop:

- An RC-triggered crowbar, a second wide sg13_hv_nmos (1000u) from vout to gnds whose gate is coupled from vout through 1.9 pF and pulled down through about 6 kohm (13 ns). A start-up ramp of 2 V/us gives its gate only tens of millivolts.
- A static limiter, a stack of four diode-connected sg13_hv_nmos from vout to gnds, for the 1 us envelope ramp that the crowbar does not see.
- A hand-over mirror that feeds a fifth of the crowbar current and a twelfth of the limiter current into the shunt gate, so that the shunt holds vout once the crowbar lets go. 270 kohm across its PMOS diode keeps limiter leakage at fast_hot out of the gate.
- A coupling of about 0.3 from vout to the shunt gate (the Miller capacitor against 3 pF to ground), which releases the shunt when the input power drops. A small replica of the shunt also adds tail current in proportion to the shunt's, about 1/20000 of it, which a stronger replica would trade for phase margin at 5 mA.

The loop has two near-integrators (the shunt gate and the 10 pF store), and the clamp string adds a distributed pole near 1.5 MHz at tt and 0.5 MHz at slow_cold. Miller compensation from vout to the gate (2 pF behind 80 kohm) splits the gate and store poles over the whole range from 1 uA to 5 mA, with the crossover kept under 100 kHz.

The comparator works from 0.8 V with a thin-oxide long-channel NMOS pair (at least 0.25 V of VGS at ff and 85 C), thin-oxide PMOS mirror loads and a 250 nA tail from nbias. The output is taken at the tap-side drain (cout), whose low level sits near vref less the pair's VGS (about 0.25 V) at every vout, so the hazard in the 1.8 V range is the voltage across the mirror output, not the drive of the next stage. A thick PMOS cascode with its gate on gnd therefore sits between the mirror output and cout, and a thick NMOS with its gate on vout sits in series with the tail, so that the tail stays off until vout can drive the thick devices and pg stays low at low vout. The output stage is a 6u thick PMOS from vout to pg, driven by cout, against a 12 nA pull-down from nbias, with 37 fF on pg to hold it low on fast ramps. A capacitor pair on the tap (to vout and to gnd, a little under the 18/28 ratio) keeps the tap from lagging on its 4 Mohm string. Every device whose terminals reach the rail holds the device-voltage budget at the surge peak. Thin-oxide devices that cannot are moved to thick oxide.

nbias is a single line from the 50 nA reference, and its mirror gates hold about 0.3 pF, which the reference alone would charge in microseconds. A 216 fF capacitor from vout to the line charges it while vout rises, and the reference diode takes up the rest.

## Budgets

| Budget | Allocation |
|---|---|
| Link at -8 dBm, typical | 158 uW available, at most 1.2 dB match loss, 0.5 dB mismatch loss, at least 11 uW to load and quiescent current, so the rectifier needs about 11% |
| Efficiency at -6 dBm, 20 uA | 251.2 uW available; 8.0% needs 1.003 V on 50 kohm; after 1.7 dB of link loss the rectifier needs 12.6% |
| Quiescent at 1.0 V | two divider strings 500 nA, OTA 500 nA, pbias branch 50 nA, comparator 250 nA, output stage, switch and shunt leakage 100 nA: 1.40 uA against the 2.0 uA limit |
| Power-good at -6 dBm, slow_cold | envelope and match 30 ns, bias settled by 150 ns, store and chain capacitors charged to 0.93 V at 28 uA average or more in 550 ns, detector 150 ns: 0.88 us against 1.0 us |
| Clamp | shunt sinks the +10 dBm current at the slow corner; shunt leakage at 1.10 V at most 0.25 uA at ff and 85 C; phase margin at least 45 degrees from 1 uA to 5 mA |
| Device voltage | thick-oxide devices at most 3.3 V across any two terminals; thin-oxide at most 1.65 V of VGS and VGD and 2.0 V of VDS |
| Surge | +10 dBm onto an empty store with a 10 ns edge and with a 1 us envelope ramp, both ranges: no device beyond its voltage limit at any time |
| Power drop | a step from +10 to -8 dBm (10 ns edge) with 10 uA on the load, both ranges: pg stays high |
| CI time | each transistor transient under about 4 minutes on one core, states preset with .ic where the specification allows; sens three runs side by side per round, about 17 CPU-minutes; the whole run aimed at 30 minutes on 8 cores and held under 45 |

## Benches and rows

Benches are plain ngspice decks in `benches/`, with the source, match and loads in `benches/rf_source.sp`. The source is a sine of open-circuit amplitude sqrt(400 P) behind 50 ohm, applied with a 10 ns envelope ramp. The match has one inductor with a series loss of omega L / 30 and one lossless capacitor, set once at -8 dBm, typical, 10 uA and never retuned. Loads are resistors of 1.0 V over `iload`.

| Bench | What it does | Figures | Rows |
|---|---|---|---|
| steady | whole circuit at pin_dbm and iload for 3 us; the store and the main chain's DC nodes (vout, n2, n4, n6) are held at 1.25 V and its quarters during the operating point, every other node starts from its DC state with no RF; averages over the last 0.5 us | vload_v, vout_v, eff_pct, vload_drift_mv, gate_drift_mv, preset_err_mv, vout_start_v, stage steps, bias above reference and drift, replica currents | out_8dbm, eff_6dbm, out_6dbm_20ua, eff_6dbm_all, project rows |
| clamp | whole circuit at +10 dBm (10 ns edge), no load, both ranges, for 2 us; store and chain preset 2% under the clamp level, so the shunt gate starts off; keeps every node over the last 0.5 us for `tools/devstress.py` | vout_v (largest in the window), vout_drift_mv, ishunt_ma, replica currents and the largest (irep_max_na), device voltages, preset_err_mv | clamp12, clamp18, project rows |
| surge | whole circuit, +10 dBm onto an empty store, or after 1 us at -8 dBm from the steady presets, 10 ns edge and 1 us ramp, both ranges; keeps every node from the surge edge on | vout_peak_v, largest thin- and thick-oxide device voltages, preset_err_mv | project rows |
| drop | whole circuit at +10 dBm for 1 us from the clamp bench's presets with 10 uA on the load, then a 10 ns step to -8 dBm, both ranges, 2 us more | pg_min_v, vout_min_v, vload_end_v, vload_drift_mv, vout_pre_drift_mv (before the step), preset_err_mv | project rows |
| idle | divider, clamp, detector, switch and bias with vout held at vout_dc, no RF | iq_ua, ishunt_ua | iq, shunt_leak |
| loop | divider and clamp, vout fed by a current source, 10 pF store, loop broken at the OTA input | pm_deg, ugf_hz | pm_light, pm_full |
| pg | divider, detector, switch and bias (the clamp has its own string and is left out, so that the source can reach the top); vout from 0 V, then 5 mV steps held 5 us through each threshold, up to 1.45 V (2.05 V with range18 high) and back | rise_v, fall_v, hyst_v, pg_hold_ratio (lowest pg over vout from the rising threshold to the top) | pg_rise, pg_hyst, their mismatch rows, project row |
| start | whole circuit from an empty store at pin_dbm for 4 us, 10 uA behind the switch | tpg_us, vload_v and vload_drift_mv over the last 0.5 us, vout_max_v over the run | pg_time, start rows, project rows |
| sens | command bench: steady runs with the store preset to 1.0 V, three powers side by side per round, from -12, -11 and -10 dBm down to a 0.25 dB bracket | sens_dbm (lowest power that held), sens_bracket_dbm (highest that did not) | sensitivity |

Every steady figure is read over a window of 0.5 us at the end of its run, and the bench also prints how far the main figure moved over that window (the mean of its last 0.1 us less that of its first 0.1 us, in mV). Project rows hold that drift to 5 mV at every corner, at the same conditions as the rows it guards, so a figure read while the circuit still moves fails. A sensitivity point holds only if its vload is at least 1.0 V and its drift is within 5 mV, and a point that still moves counts as not holding.

Presets are made at the operating point: `.ic` on the preset nodes without `uic`, so each capacitor, inner plates included, is charged for real and every other node starts from its own DC state. `.options rshunt=1e11` (about 10 pA per node at 1 V) lets gmin stepping converge with the presets held. An operating point that fails falls back to a transient one without the presets, so each bench prints preset_err_mv, the largest distance of vout, n2, n4 and n6 from their presets 1 ns into the run, and a project row holds it to 20 mV. Only the store and n2, n4, n6 are preset, which are net names that stay when the rectifier is extracted, and no bench element touches an inner node. The start bench and the empty-store surge case start with every node at 0 V.

Runs kept out of CI (the crossings and the preset check) use `benches/records.toml`, which adds their corners to the sign-off configuration.
