# ALLUR architecture

ALLUR turns 900 MHz RF power into the start-up supply of a power-management chip in IHP SG13G2. A four-stage Dickson chain of thick-oxide NMOS diodes charges the output store. Each rectifying transistor's gate is held about one threshold above its drain by a bias node that an auxiliary chain supplies through rhigh resistors, so the chain conducts at input swings well below the 0.7 V threshold of sg13_hv_nmos. A shunt clamp holds the output near 1.275 V or 1.80 V, an RF limiter at the input pin keeps the pin swing, and with it every device voltage, inside the budget at high power, a power-good detector watches its own divider string, and a PMOS switch hands the output to the load once power-good is high. Nothing in ALLUR is clocked, because at start-up nothing is powered to run a clock.

```
 50 ohm     L-match (bench)          ALLUR
 source ---[ L, Q=30 ]--+-- rf --+--> allur_rect ---------+---- vout ---[allur_switch]--- vload --> load
          (with one C)  |        |     ^ b1..b5 (bias)    |      |             ^      |
                       gnd       +--> allur_aux ----------+   allur_divider     |      hys (to divider)
                                 |                        |   tap t12 t18       | pg
                                 +--> allur_limit <--det-- allur_clamp (OTA + shunt to gnds)
                                        (detuner)           vref, nbias, pbias
                                 vref, nbias -----------> allur_pgdet (comparator, inverter) --> pg
                              ibias --> allur_bias --> nbias, pbias
```

## Blocks and ports

Every block is one hand-written SPICE subcircuit in `cells/NAME.sp`, with its ports in the order below.

| Cell | Ports | Contents |
|---|---|---|
| allur | rf gnd gnds vout vload pg range18 vref ibias | top level, wiring only |
| allur_power_good | vout gnd t12 t18 vref ibias nbias pbias pg vload hys | wiring of the divider, detector, switch and bias, defined in `cells/allur.sp` beside the top, so that the pg and idle benches instantiate the top's own wiring |
| allur_rect | rf gnd vout b1 b2 b3 b4 b5 | D1 to D8 (sg13_hv_nmos, bulk on gnd), pump capacitors from rf to the odd nodes, storage on n2, n4, n6 and vout, gate resistors and capacitors, one replica diode per bias node behind its current limit |
| allur_aux | rf gnd vout b1 b2 b3 b4 b5 | auxiliary Dickson chain of small self-compensated thin-oxide diodes, feeding b1 to b5 |
| allur_divider | vout gnd tap t12 t18 hys | two rhigh strings, the detector string with the hysteresis switch and the clamp string with the range taps; capacitors across the clamp string's sections make its taps follow vout at all frequencies |
| allur_clamp | vout gnd gnds t12 t18 range18 vref nbias pbias hys det | five-transistor OTA with an adaptive tail, range switch, wide sg13_hv_nmos shunt from vout to gnds, compensation, a nanoamp gate bleed from nbias and a gate hold while pg is low, and a copy of the shunt current into the limiter's switch gate det |
| allur_limit | rf gnd vout vref nbias det | RF limiter: a detuning capacitor to gnd through a thick NMOS switch whose gate det is driven by a vref-referenced amplitude detector and by the clamp's shunt current |
| allur_pgdet | vout gnd tap vref nbias pg | five-transistor comparator on one fixed tap, ratioed output inverter |
| allur_switch | vout gnd pg vload hys | inverter driver (its output, high while pg is low, is hys) and sg13_hv_pmos switch, bulk on vout |
| allur_bias | vout ibias gnd nbias pbias pg | diode-connected NMOS that sinks the 50 nA reference, a mirrored branch that makes pbias, and the start-up kick |

`range18` is a strap, tied to vout for the 1.8 V range and to gnd for 1.2 V. `gnds` is the return of the shunt, so the benches measure the clamp's sink current apart from the quiescent current. `vref` (0.6 V) and `ibias` (50 nA into the pin) come from the chip's nanopower reference. nbias exists whenever ibias flows, so it is there from the first nanosecond of a surge even with an empty store.

## Rectifier and threshold compensation

Nodes run n0 = gnd, n1 (pump capacitor to rf), n2 (storage), up to n8 = vout. Transistor Dk conducts from n(k-1) to nk, so odd transistors have a DC drain and an RF source, and even ones an RF drain and a DC source. The ideal output is 8 (Vp - Vd).

Bias node bk sits one replica gate-source voltage above n(2k-2), and b5 one above vout. Each replica is a diode-connected sg13_hv_nmos from its gate lk to its DC node, fed from bk through a 300 kohm current limit, so lk tracks the threshold over process, temperature and body effect. The odd transistor's gate is taken from lk, past the limit, so that it sits at exactly the replica's VGS and reverses about twice the replica current (the width ratio) when its pump node swings 1 V above its drain. Taken from bk, it sat I x 300 kohm higher, and a 10 um transistor 49 mV above a 163 nA replica reverses about 1.2 uA, not 0.33 uA. The steady bench prints each odd transistor's reverse current (irev1_ua to irev4_ua) from a copy of it outside the circuit, with the window's gate and DC node voltages and 1 V across, and the budget is 0.5 uA.

The odd transistor D(2k-1) takes lk through 300 kohm of rhigh, with about 150 fF of cmim from its gate to n(2k-2) to hold the gate still at RF. The even transistor D(2k) takes the midpoint of bk and b(k+1) through two equal rhigh resistors, which is its drain's DC level plus one replica VGS, and its RF through a coupling capacitor from n(2k-1). The even gates' time constants are about 52 ns at typical, and the odd gates', which see the limit and the replica behind their own resistor, about 90 ns.

The auxiliary chain carries little current once settled, but must charge every bias node and its gate capacitors quickly. Its diodes are thin-oxide (0.5u by 0.5u), which conduct before any bias exists, and are compensated from their own outputs and the next node up through rhigh. It has six stages: c1, b2 to b5 and a top node, held about 0.6 V above b5 by a long thin-oxide diode, that biases the last gates. Each auxiliary stage adds about 0.36 V at -10 dBm, tt, and each node sits near the DC level of its pump node, so the bias nodes stand at whole steps above gnd. b2 to b5 end up 0.5 to 0.67 V above their own DC nodes, because the auxiliary steps outrun the main chain's, but the first stage node is only one step above gnd. b1 is therefore fed from c1 through 300 kohm, and the main chain's ladder to g2 and b2 (RA2 and RB2) lifts it to about 0.5 V above gnd. At +10 dBm in the 1.8 V range the same ladder pushes about n2 / 1.2 Mohm into b1, and c1, held near 0.4 V by the limiter, takes part of it back from the first replica (292 nA with 1.2 Mohm, 219 nA with 300 kohm at fast_hot). The main chain uses 20u by 0.45u transistors with 300 fF gate capacitors, 0.6 pF pumps and 1.2 pF storage on n2, n4 and n6, and 10u replicas behind 300 kohm (runs/sizes).

The thin-oxide auxiliary diodes set the largest pin swing that ALLUR can take. Runs with the output held by an ideal clamp and the pin clipped by an ideal limiter (scratch runs, not kept) give their worst |VDS| as about 1.3 (fast_hot), 1.45 (tt) and 1.6 (slow_cold) times the pin amplitude, so the amplitude must stay under about 1.25 V at slow_cold, 1.38 V at tt and 1.54 V at fast_hot. The top even transistor D8 sets the second limit. Its gate rides one body-affected threshold above vout plus its forward drop, so its gate-to-bulk voltage is about vout plus its VGS at the conduction peak. In the 1.8 V range at slow_cold this reaches 3.3 V once the chain carries a few hundred microamps, so the rectifier's current at the clamp level must be small. Unlimited, the pin swings 2.1 V within the 10 ns edge of a +10 dBm surge, the thin-oxide diodes see 2.0 V of VGS in the same 10 ns, and in steady state at +10 dBm with vout held the pin still swings 1.1 to 1.6 V.

## RF limiter

The limiter is an AC shunt at the pin. A cmim from rf to a node y, and a thick NMOS switch (about 200u) from y to gnd, add capacitance to the pin when the switch closes, which detunes the L-match and reflects most of the incident power. When the switch is open, y self-biases to about the pin amplitude through the switch's junction, so the open branch costs only its junction capacitance, which the match absorbs. Nothing of the limiter touches rf with a diffusion, because an n+ region on rf would forward-bias each time the pin swings below -0.6 V, which the pin does at -8 dBm.

The switch gate det is pulled up by a PMOS from vout when a detector node dn is pulled down, and pulled down by a resistor. The detector is referenced to vref. A capacitive divider (250 fF and 80 fF, k = 0.73 with the detector's gates) puts x = vref + k times the pin voltage, with its DC set from vref through 250 kohm. Four thick NMOS with their gates on nbias and its source on x is built from copies of the bias diode's geometry (2u by 4u), so it conducts a known multiple of the diode's 50 nA density exactly when x reaches gnd, that is when k times the amplitude reaches vref. A scratch run of that detector alone with k = 0.55 pulled its drain down by the same amount at tt, slow_cold and fast_hot for every amplitude from 0.9 to 1.3 V, so the threshold is set by vref and k, not by a threshold voltage. A threshold of about 1.1 V in the 1.2 V range leaves the -6 dBm operating swing (0.74 to 0.87 V) alone and keeps every corner under its thin-oxide limit. The detector is sized to sink microamps just above its threshold, so that dn and det move in nanoseconds, and its gate capacitance is counted in the divider. The detector alone is a local amplitude regulator: it holds the pin near its threshold, and the clamp's shunt takes whatever the rectifier then delivers. The rectifier's current into the clamp level is a cliff in the pin amplitude (5 to 64 uA for 5 mV at slow_cold into 1.8 V), so a threshold fixed by vref let 23 to 116 uA into the 1.2 V level, which lifted the bias nodes until the replicas carried 1.3 uA, and 72 uA into the 1.8 V level at slow_cold, which took the top rectifier gate to 3.35 V; a threshold low enough for those cases left the 1.8 V range short of its level at ss, -40 C with fast passives. The clamp therefore closes the limiter too: a PMOS copy of its shunt current (3/20 of it, from the mirror that feeds its adaptive tail) drives det against the same 400 kohm pull-down, so the switch closes as soon as the shunt carries a few microamps, and the rectifier's current into the clamp level is held at 14 to 22 uA in both ranges (CI run of 0db38b2). The copy's size is a compromise: the limiter and the clamp form a second loop around the rectifier, and with a copy of 3/10 it rang at about 5 MHz for 1.5 us after a +10 dBm edge, while with 1/10 the replicas carried 243 nA at fast_hot. The detector keeps one threshold for both ranges, high enough for 1.8 V at every corner, and acts on the first tens of nanoseconds of a surge, before the shunt carries current. The detuning capacitor is 2.5 pF, so that the closed switch has the authority to hold the pin there: with 1.5 pF the switch saturated and 23 uA still reached the 1.2 V level.

The limiter runs from vout, so with an empty store it cannot act until vout is up. A small RF-powered supply can stand in for vout at the start of a surge, but at slow_cold a thick-oxide pump gives too little gate drive below about 1.6 V of pin amplitude, so the first nanoseconds of a +10 dBm surge with a 10 ns edge onto an empty store may stay beyond the thin-oxide limits. The surge bench decides, and what it shows is recorded. With no RF nothing in the limiter draws current. The detector's average current returns to vref through the divider's bias resistor; it is zero below the threshold, and the clamp bench prints it at +10 dBm (vref_load_na, a project row against the 0.5 uA budget).

## Divider, clamp and detector

The divider holds two strings of 34 equal rhigh units each (about 4 Mohm, 250 nA at 1.0 V per string), every unit a separate instance. The detector string gives `tap` at 24/34 (0.85 V falling threshold). While hys is high an NMOS shorts its bottom six units, which moves the tap to 18/28 and the rising threshold to 0.93 V. hys gives that NMOS the whole of vout as gate drive. The clamp string gives t12 at 16/34 (1.275 V), which the OTA reads directly, and t18 seven units up from gnd. In the 1.8 V range a thick NMOS in the clamp, gated by range18, grounds t18, and t12 then sits at 9/27 of vout (1.80 V). Capacitors across the clamp string's three sections (vout to t12, t12 to t18, t18 to gnd) in inverse proportion to their resistance make the taps follow vout at every frequency in both ranges, which removes the string's distributed pole (0.5 to 1.5 MHz) from the clamp loop and lets the OTA see a fast rise of vout at once.

The clamp OTA has a thin-oxide PMOS input pair, a grounded NMOS mirror and a thick-oxide PMOS tail of 50 nA from pbias. Its output swings from 0 V to the pair's source and it works from about 1.15 V of vout. A class-A OTA in weak inversion slews at no more than its unity-gain frequency times 2nUT, which with the light-load stability of the loop is well under 1 V/us, while a start-up at -6 dBm needs the shunt to carry about 12 uA within about 140 ns of vout crossing the clamp level to stay under 1.45 V, and a surge needs 100 to 160 uA within tens of nanoseconds to keep vout under about 2.0 V (the top transistor's gate-to-bulk budget in the 1.8 V range). So the OTA has two adaptive parts on top of its 50 nA tail:

- A level boost. A flipped follower holds a node one VGS below vref, and a copy of its input device on t12 carries e-fold more current for every 35 mV that t12 rises above vref. Past a dead zone (four 90 nA units in the 1.2 V range, six in the 1.8 V range, where the copy's higher drain voltage gives it 1.45 to 1.58 times the follower's current at balance) the excess is mirrored 20 times into the shunt gate. It pushes the gate up fast once vout is about 15 to 25 mV above its level and is off at balance.
- A small copy of the shunt (a tenth of its width) adds a tenth of the shunt current to the tail, so that the loop's unity-gain frequency follows the second pole, which the shunt's own transconductance sets, and the OTA has microamps to pull the gate down whenever the shunt carries current. It carries nothing while the shunt is off.

At balance both parts are small, so the small-signal loop and the quiescent current are those of the class-A OTA. Before the RF arrives, vout sits at 0 V while the reference is already on, so nothing drives the shunt gate, and leakage from the OTA's vref-driven input device floats it to about 0.19 V at ss and -40 C. Two long thick NMOS in series on nbias bleed 2 to 3 nA from the gate to gnd and hold it within microvolts of gnd in that state, since nbias exists whenever ibias flows. A matching stack sinks the same current from the mirror node, so the OTA supplies the bleed without an offset. During a start-up ramp the Miller capacitor still couples the gate up, and a small NMOS driven by hys sinks that current once hys passes its threshold. hys trails vout, so before power-good at -6 dBm the gate peaks at 0.51 V at slow_cold and 0.34 V at fast_hot, and the shunt passes 0.03 to 1.1 pC of the 9.4 pC that the store holds at the rising threshold (runs/start-op). The shunt (1500u by 0.45u) is sized for the 5 mA of the stability row at slow_cold. The compensation is a Miller network from vout to the shunt gate, chosen by the loop bench at 1 uA and 5 mA in both ranges.

The earlier fast-case elements are removed: the RC-triggered crowbar, the four-diode limiter, the hand-over mirror and the 3 pF gate capacitor. The crowbar's trigger cannot see the first 10 ns of a surge, and the limiter and hand-over either never acted or cost phase margin.

The comparator works from 0.8 V with a thin-oxide long-channel NMOS pair (at least 0.25 V of VGS at ff and 85 C), thin-oxide PMOS mirror loads and a 250 nA tail from nbias. The output is taken at the tap-side drain (cout), whose low level sits near vref less the pair's VGS (about 0.25 V) at every vout. A thick PMOS cascode with its gate on gnd sits between the mirror output and cout, and a thick NMOS with its gate on vout sits in series with the tail, so that the tail stays off until vout can drive the thick devices and pg stays low at low vout, although at fs and 85 C pg was seen to go high far below the rising threshold on a slow rise of vout. The output stage is a 6u thick PMOS from vout to pg, driven by cout, against a 12 nA pull-down from nbias, with 37 fF on pg to hold it low on fast ramps. A capacitor pair on the tap (to vout and to gnd, a little under the 18/28 ratio) keeps the tap from lagging on its 4 Mohm string.

nbias is a single line from the 50 nA reference, and its mirror gates hold about 0.3 pF, which the reference alone would charge in microseconds. A 216 fF capacitor from vout charges the line while vout rises during start-up, through a PMOS switch that pg opens. After power-good the capacitor is off the line, so that a falling vout (a power drop) cannot pull nbias down and starve every tail at the moment the shunt must let go.

## Budgets

| Budget | Allocation |
|---|---|
| Link at -8 dBm, typical | 158 uW available, at most 1.2 dB match loss, 0.5 dB mismatch loss, at least 11 uW to load and quiescent current, so the rectifier needs about 11%; the open limiter's junction capacitance is absorbed by the match, which is set once more at -8 dBm, tt, 10 uA |
| Efficiency at -6 dBm, 20 uA | 251.2 uW available; 8.0% needs 1.003 V on 50 kohm; after 1.7 dB of link loss the rectifier needs 12.6% |
| Quiescent at 1.0 V | two divider strings 500 nA, OTA and its sensing pair 150 nA, pbias branch 50 nA, comparator 250 nA, output stage, switch and shunt leakage 100 nA, adaptive parts and limiter 0: 1.05 uA against the 2.0 uA limit |
| Power-good at -6 dBm, slow_cold | envelope and match 30 ns, bias settled by 150 ns, store and chain capacitors charged to 0.93 V at 28 uA average or more in 550 ns, detector 150 ns: 0.88 us against 1.0 us |
| Clamp | shunt sinks 5 mA at slow_cold; shunt leakage at 1.10 V at most 0.25 uA at ff and 85 C; phase margin at least 45 degrees from 1 uA to 5 mA; vout under 1.45 V throughout a start-up at -6 and -8 dBm |
| Limiter | amplitude threshold where k (0.73) times the pin's negative peak reaches vref, near 0.82 V, one for both ranges; closed by the shunt current at a few microamps; no measurable loss at -6 dBm; vref carries under 0.5 uA at +10 dBm |
| Device voltage | thick-oxide devices at most 3.3 V across any two terminals; thin-oxide at most 1.65 V of VGS and VGD and 2.0 V of VDS; at all times in a surge and in steady state at +10 dBm |
| Surge | +10 dBm onto an empty store and as a step from -8 dBm, with a 10 ns edge and with a 1 us envelope ramp, both ranges: vout at most 3.3 V and no device beyond its voltage limit at any time; the device limits bind first, near 2.0 V of vout in the 1.8 V range |
| Power drop | a step from +10 to -8 dBm (10 ns edge) with 10 uA on the load, both ranges: pg stays high, and vout's minimum stays at least 30 mV above the falling threshold |
| CI time | each transistor transient under 4 minutes on one core, presets by an operating point where the specification allows; the whole run at most 30 minutes on 8 cores, with no more CPU time than the run before |

## Benches and rows

Benches are plain ngspice decks in `benches/`, with the source, match and loads in `benches/rf_source.sp`. The source is a sine of open-circuit amplitude sqrt(400 P) behind 50 ohm, applied with a 10 ns envelope ramp. The match has one inductor with a series loss of omega L / 30 and one lossless capacitor, set once at -8 dBm, typical, 10 uA and never retuned for a corner or power. Loads are resistors of 1.0 V over `iload`.

| Bench | What it does | Figures | Rows |
|---|---|---|---|
| steady | whole circuit at pin_dbm and iload from 2.5 us until settled (at most 10 us); the store and the main chain's DC nodes (vout, n2, n4, n6) are held at 1.25 V and its quarters during the operating point, every other node starts from its DC state with no RF; averages over the last 0.5 us | settle_us, vload_v, vout_v, eff_pct, vload_drift_mv, gate_drift_mv, preset_err_mv, vout_start_v, stage steps, bias above reference and drift, replica currents | out_8dbm, eff_6dbm, out_6dbm_20ua, eff_6dbm_all, project rows |
| clamp | whole circuit at +10 dBm (10 ns edge), no load, both ranges, from 2 us until settled (at most 5 us); store and chain preset 2% under the clamp level, so the shunt gate starts from its no-power state; keeps every node from 1.5 us on for `tools/devstress.py` | vout_v (largest in the window), vout_drift_mv, ishunt_ma, vref_load_na (current into vref), replica currents and the largest (irep_max_na), device voltages, preset_err_mv | clamp12, clamp18, project rows |
| surge | whole circuit, +10 dBm onto an empty store, or after 1 us at -8 dBm from the steady presets, 10 ns edge and 1 us ramp, both ranges, until 0.4 us after the edge; keeps every node from the surge edge on | vout_peak_v, largest thin- and thick-oxide device voltages, preset_err_mv | project rows |
| drop | whole circuit at +10 dBm from the clamp bench's presets with 10 uA on the load, 2.5 us, then a 10 ns step to -8 dBm, 1 us more (1.2 V range) or 2.5 us more (1.8 V range) | pg_min_v, vout_min_v, vout_pre_drift_mv (before the step), vout_fall_mv (how far vout still falls over the last 0.4 us), preset_err_mv | project rows |
| idle | divider, clamp, detector, switch, bias and limiter (no RF) with vout held at vout_dc, no RF | iq_ua, ishunt_ua | iq, shunt_leak |
| loop | divider, clamp and the limiter with rf on gnd, vout fed by a current source, 10 pF store, loop broken at the OTA input | pm_deg, ugf_hz | pm_light, pm_full |
| pg | divider, detector, switch and bias, as the top wires them (allur_power_good; the clamp has its own string and is left out, so that the source can reach the top); vout from 0 V, 5 mV steps held 5 us from 0.80 to 1.05 V, a ramp to 1.45 V (2.05 V with range18 high) and back to 1.05 V, 5 mV steps down to 0.75 V | rise_v, fall_v, hyst_v, pg_hold_ratio (lowest pg over vout from the rising threshold to the top) | pg_rise, pg_hyst, their mismatch rows, project row |
| start | whole circuit from an empty store and the RF-off operating point at pin_dbm, from 3 us until settled (at most 8 us), 10 uA behind the switch | tpg_us, settle_us, vload_v and vload_drift_mv over the last 0.5 us, vout_max_v over the run | pg_time, start rows, project rows |
| sens | command bench: steady runs with the store preset to 1.0 V, side by side, first at the last figure's bracket (-10.25 and -10 dBm), then stepping out by 0.5 dB or splitting the bracket, three powers a round, down to a 0.25 dB bracket | sens_dbm (lowest power that held), sens_bracket_dbm (highest that did not) | sensitivity |
| model | command bench: block runs of the rectifier with its auxiliary chain (three pin amplitudes, vout held at 1.0 and 1.25 V) and DC sweeps of the clamp, detector and switch fit `model/allur.va`; then one transistor run and one model run step through -8, -6, -4, -2 and 0 dBm at 10 uA, each level until settled, and a model run finds the model's sensitivity. The transistor run presets the store, the chain and also the bias and top nodes during the operating point, since the rows compare settled states only and each level is read once it has settled (`doc/model.md`) | err_mv, drift_mv, preset_err_mv, the model's own figures, the fitted chain's figures at -8 dBm | model_agree, model_settled, model_low, model_low_settled, model_low_floor, model_low_below_clamp, rect_current_8dbm, model_sens |

Every steady figure is read over a window of 0.5 us at the end of its run. The run pauses at a first end and goes on 0.5 us at a time while the figure moves more than 3 mV over 0.4 us or the clamp gate more than 10 mV, up to a cap, so a fast corner ends early and a slow one runs on. The bench also prints how far the main figure moved over that window (the mean of its last 0.1 us less that of its first 0.1 us, in mV). Project rows hold that drift to 5 mV at every corner, at the same conditions as the rows it guards, so a figure read while the circuit still moves fails. A sensitivity point holds only if its vload is at least 1.0 V and its drift is within 5 mV, and a point that still moves counts as not holding.

Presets are made at the operating point: `.ic` on the preset nodes without `uic`, so each capacitor, inner plates included, is charged for real and every other node starts from its own DC state. `.options rshunt=1e11` (about 10 pA per node at 1 V) lets gmin stepping converge with the presets held. An operating point that fails falls back to a transient one without the presets, so each bench prints preset_err_mv, the largest distance of vout, n2, n4 and n6 from their presets 1 ns into the run, and a project row holds it to 20 mV. Only the store and n2, n4, n6 are preset, which are net names that stay when the rectifier is extracted, and no bench element touches an inner node. The start bench starts from the operating point with the RF off and vref and ibias on, which is the chip's state before power arrives, and the empty-store surge case starts with every node at 0 V.

Runs kept out of CI (the crossings and the preset check) use `benches/records.toml`, which adds their corners to the sign-off configuration.

## Corners and crossings

Three corners: typical (tt, 27 C), slow and cold (ss, -40 C, resistors and capacitors wcs) and fast and hot (ff, 85 C, bcs). Mismatch runs 40 fixed seeds at -40 C and 85 C on the power-good rows. Outside CI, `make crossings` runs each block's shortest bench at ss and 85 C, ff and -40 C, sf, fs, and ss and ff with passives at the opposite corner.

## Layout

`layout/rect.py` draws allur_rect with klayout.db and the kit's PCells. The four stages are identical tiles in a row, with rf on a wide top-metal spine along one side and vout at the end. Each replica sits beside the transistor it tracks, in the same orientation. The drawn cell has a configuration of kind analog with drc, lvs and one row on it, and its entry in `signoff/allur.toml` points at the layout, so the rows on allur_rect run on its extracted netlist.
