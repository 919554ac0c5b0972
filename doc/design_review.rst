Design review
=============

The plan was reviewed three times before design work: once as first drawn, once more by reading alone, and again after it was amended for the second round's cases. The plan as built was reviewed once more, and each later change of the plan again, after the short runs that chose it and before the rest of its design work, in the tables below. Each reviewer had only the specification and the plan, and reported faults with a failing case. This table keeps every finding, the fix taken, and the test or run that covers it. "Now" says where each stands in the current design; figures name the run that made them (``runs/`` or the CI run of ``signoff run signoff/allur.toml``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Now
   * - R1
     - tt, -8 dBm: even gates biased from n(2k-2) sit a whole stage step low, so each stage gives about Vp - Vd and four stages reach about 1.0 V before load droop
     - high
     - even gate takes the midpoint of bk and b(k+1) through two equal rhigh; b5 above vout
     - steady at tt and slow_cold prints each stage's DC step and each pump node's amplitude
     - tt, -8 dBm: stage steps 0.28, 0.37, 0.41, 0.31 V, pump nodes 0.72 V; slow_cold: 0.44, 0.43, 0.26, 0.09 V and 0.83 V, so the upper stages are weak there (CI run of 2026-12-23, commit 2956560)
   * - R2
     - ss, -40 C, -8 dBm: plain thick-oxide auxiliary diodes cannot lift b3 to b5 (about 1.1 V of threshold against a 0.4 to 1 V swing)
     - high
     - auxiliary diodes compensated themselves; every bk at 90% of target at every corner
     - steady prints each bk above its reference and its drift, every corner
     - tt, -8 dBm: b1 to b5 0.42, 0.55, 0.64, 0.72, 0.63 V above their references; slow_cold: 0.52, 0.61, 0.66, 0.51, 0.50 V, b4 and b5 about 65% of target, open and listed (CI run of 2026-12-23, commit 2956560)
   * - R3
     - ff, 85 C, -8 dBm: an unbounded replica current is mirrored backwards by each odd transistor, up to the load current
     - high
     - replica current bounded; width ratio times replica current under 0.5 uA
     - steady at fast_hot, -8 and -6 dBm, prints each replica current
     - met narrowly: at fast_hot the largest replica current is 122 nA at -8 dBm and 221 nA at -6 dBm, so 0.24 and 0.44 uA of reverse current at a width ratio of 2 (CI run of 2026-12-23, commit 2956560)
   * - R4
     - tt, -8 dBm: odd gates behind 1 Mohm follow their RF source through Cgs and lose half the compensation
     - medium
     - about 150 fF cmim from each odd gate to n(2k-2), gate resistor at most 600 kohm
     - steady at tt prints each odd gate's 900 MHz amplitude, under 10% of Vp
     - met: odd-gate amplitude 23 to 34 mV against 0.74 V on the pump nodes, 3 to 5% (signoff sim steady, tt, -8 dBm)
   * - R5
     - ff, 85 C: five-transistor stages with thin NMOS inputs bottom out at 0.42 to 0.6 V, so the shunt leaks several uA at 1.10 V and the comparator's low level sits on the inverter's threshold
     - high
     - PMOS-input clamp OTA with grounded mirror and weak gate pull-down; comparator pair sized for 0.25 V of VGS; ratioed inverter
     - idle at 1.10 V and pg, both at fast_hot
     - shunt 0.028 uA at 1.10 V, fast_hot (signoff sim idle); comparator low level 0.25 to 0.3 V at every vout (block bench); pg bench met at fast_hot
   * - R6
     - slow_cold, 1.8 V range, +10 dBm onto an empty store: vout peaks near 2.9 V, thin-oxide devices overstressed
     - high
     - surge bench and budget; see also N1 and S2
     - surge bench at every corner, both ranges, 10 ns edge and 1 us ramp
     - open: thin-oxide devices reach 2.5 V of VGS and thick ones 3.8 to 5.1 V in the surge runs, every corner; peak vout 1.9 to 3.1 V (signoff sim surge)
   * - R7
     - ss, -40 C, -6 dBm: store, chain capacitors and slower gate RC give 1.02 to 1.11 us against 1.0 us
     - medium
     - budget drawn at slow_cold; gate RC under 60 ns at typical
     - pg_time at slow_cold
     - met: 0.77 us at slow_cold, 0.66 us at tt and fast_hot (signoff sim start)
   * - R8
     - ss, -40 C: a pass switch on a 0.6 V tap has gigaohms of resistance and the comparator cannot follow
     - medium
     - no switch in series with the comparator; hysteresis from an NMOS shorting six bottom units
     - pg bench at slow_cold; pg_time at slow_cold
     - stepped bench at slow_cold: rise 0.935 V, fall 0.855 V; on a 0.05 V/us ramp 0.958 V and 0.658 V (make pgramp, runs/pgramp)
   * - R9
     - tt, -6 dBm, 50 kohm at 1.000 V: 7.96%, and the rectifier needs 12.6%, not 10%
     - medium
     - budget corrected; match checked at -6 dBm and 20 uA
     - steady at -6 dBm, tt
     - met: 13.7% and 1.31 V at -6 dBm, 20 uA, tt (CI run of 2026-12-23, commit 2956560)
   * - R10
     - 41 to 45 RF transients at up to 4 minutes each, serial searches, 80 mismatch runs: about 170 CPU minutes
     - medium
     - states preset, sensitivity in four runs side by side, CPU time per bench recorded
     - a timed whole ``signoff run`` with per-bench CPU time in the README
     - 26.3 minutes on 8 cores, 193.5 CPU-minutes; per-bench times in the README (CI run of 2026-12-23, commit 2956560)

Second review (reading alone)
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Now
   * - S1
     - +10 dBm then -8 dBm, 1.2 V range: the shunt, clamped at about 2 mA, empties the store in some 10 ns while the OTA moves its gate by millivolts, so pg falls and the load loses its supply
     - high
     - adaptive OTA tail from a shunt replica, so the gate falls in nanoseconds while the shunt carries milliamps
     - drop bench, both ranges, project row drop_pg
     - met at every corner: pg stays above 0.87 V, vout falls to 0.858 V at slow_cold against a falling threshold of 0.855 V (signoff sim drop), so the margin is small
   * - S2
     - +10 dBm onto an empty store, 10 ns edge: the detector needs up to 150 ns, the hysteresis switch moves the clamp taps to 10/28 and 5/28 (1.68 V and 3.36 V), and a 500 nA OTA needs over 1 us to lift the shunt gate
     - high
     - clamp taps from a second string that hys does not touch; RC-triggered crowbar and static limiter independent of pg
     - surge bench, project rows; divider check in runs
     - taps fixed; the surge rows stay open (see R6)
   * - S3
     - slow_cold, -8 dBm: presetting bias and gate nodes hides an auxiliary chain that cannot start from empty
     - high
     - steady presets only the store and n2, n4, n6; auxiliary, bias and gate nodes start at 0 V
     - steady at every corner
     - fixed: steady starts every auxiliary, bias and gate node at 0 V; out_8dbm met at every corner (1.22 V slow_cold, 1.16 V fast_hot, signoff sim steady)
   * - S4
     - 1.8 V range at 1.855 V: the comparator's low level is about 1.06 V, the inverter's PMOS has 0.8 V of drive, and pg can fall at fast NMOS, slow PMOS, 85 C; the pg bench stopped at 1.3 V
     - medium
     - ratioed inverter sized for the 1.8 V range; pg bench ramps to 2.05 V with range18 high
     - pg bench, project row pg_hold18
     - fixed: pg_hold18 0.9990 at slow_cold, and 0.9986 over 80 mismatch samples (signoff sim pg)
   * - S5
     - slow_cold: a 0.05 V/us ramp adds comparator delay to rise_v and subtracts it from fall_v, so 20 mV of true hysteresis reads as about 58 mV
     - medium
     - pg bench crosses each threshold in 5 mV steps held 5 us, and takes the thresholds from the step levels
     - pg bench at every corner and over mismatch
     - fixed in the bench: see R8 for the ramp error it removes

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Now
   * - N1
     - a coupling capacitor from vout to the shunt gate is bounded to k = 0.27 by start-up at ff, 85 C, and then lets vout reach 3.4 to 3.7 V on a 10 ns surge at ss, -40 C
     - high
     - the regulating gate gets no coupling; a separate RC-triggered crowbar (10 to 20 ns) and a static diode-stack limiter
     - surge bench, project rows
     - built; the surge rows stay open (see R6)
   * - N2
     - the clamp loop (gate and store both near-integrators, tap pole) has -18 degrees of margin at 1 uA
     - high
     - compensation designed on its own and shown at 1 uA, mid-range and 5 mA
     - loop bench, pm_light and pm_full at every corner
     - met: 75 to 91 degrees at 1 uA and 5 mA, both ranges, every corner (signoff sim loop)
   * - N3
     - a drop from +10 to -8 dBm with k = 0.27 takes vout below 0.85 V in both ranges
     - medium
     - adaptive OTA tail (as S1)
     - drop bench
     - met (see S1)
   * - N4
     - bias nodes charged only through a replica current limit of 50 nA need microseconds, not 150 ns; 600 kohm with 150 fF is 90 ns
     - high
     - auxiliary stages charge the bias nodes directly, the limit sits in series with each replica only; gate RC cut to fit 60 ns
     - start at -6 dBm, slow_cold (pg_time); steady drift figures
     - met: pg_time 0.77 us at slow_cold (signoff sim start)
   * - N5
     - with bias nodes from 0 V, the preset store droops before the bias exists and steady becomes a start-up run
     - medium
     - none beyond N4: the steady bench keeps its empty bias nodes (S3) and the bias must build up fast enough; the droop is part of what it measures
     - steady at every corner
     - met: out_8dbm at every corner (see S3)
   * - N6
     - CI aims at 30 minutes; a serial sensitivity search alone takes 16 minutes
     - low
     - sens runs four powers side by side
     - timed CI run
     - CPU time in the README
   * - N7
     - the pg bench drives a clamped output through its source and stops at 1.3 V in the 1.2 V range
     - low
     - the clamp is left out of the pg bench (it has its own string); the 1.2 V range steps up to 1.45 V
     - pg bench
     - fixed in the bench

Review of the plan as built
---------------------------

The plan as built (detector output stage, bias line, clamp range strap and gate coupling, thin-oxide auxiliary chain) was read against the specification with hand calculation only. Where a simulation of the design answers a finding, the last column gives it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Now
   * - B1
     - drop from +10 to -8 dBm, 1.2 V range: about 0.2 mA in the shunt empties the store at 14 mV/ns, and the 0.3 coupling behind 80 kohm moves the gate 17 mV in the 30 ns before vout reaches 0.85 V
     - high
     - none beyond the 0.3 coupling; the run shows the shunt releasing in time, because its current falls with vout as well as with the gate
     - drop bench, project row drop_pg
     - met at every corner, with 3 mV of margin at slow_cold (see S1)
   * - B2
     - slow_cold: with cout low at 0.25 V the 6u output PMOS has 0.6 to 0.68 V of drive against a threshold near 0.8 V, so pg would fall near 0.93 V and the hysteresis collapse
     - high
     - none: the hand figures of threshold do not hold for these devices; the simulated thresholds stand
     - pg bench at slow_cold and over mismatch at -40 C
     - not borne out: rise 0.935 V, fall 0.855 V, hysteresis 80 mV at slow_cold and at least 75 mV over 80 mismatch samples
   * - B3
     - +10 dBm, either range: the thin-oxide auxiliary diodes see about 3.4 V of VGS in steady state, not only in a surge
     - high
     - the RF limiter holds the pin near 1.0 V at +10 dBm, so the thin-oxide diodes stay in budget in steady state
     - clamp bench, rows clamp_thin_vgs and clamp_thin_vds, every corner
     - met in steady state (at most 1.24 V of VGS and 1.62 V of VDS, runs of commit 4f4ee03); on a 10 ns surge edge open, listed
   * - B4
     - +10 dBm with a 1 us ramp at slow_cold: the crowbar stays off and the four-diode limiter only starts near 3 to 3.4 V, so the gate coupling is what clamps
     - high
     - RF limiter at the pin and a level boost in the clamp
     - surge bench, every corner (runs/surge)
     - peak vout at most 2.03 V on every surge (CI run of 0db38b2); on a 1 us ramp every device is in budget except the top rectifier gate at slow_cold from -8 dBm in the 1.8 V range (3.345 V), open and listed
   * - B5
     - 1.8 V range at the clamp level: the even-gate resistor ladder returns about 0.25 uA through b1's replica, so D1's reverse current reaches 0.46 to 0.66 uA
     - medium
     - the clamp bench prints every replica current at +10 dBm, with a project row of 250 nA (clamp_replica)
     - clamp bench, both ranges, every corner
     - 1.8 V range met (at most 218 nA); 1.2 V range open at 1.21 to 1.28 uA, listed
   * - B6
     - -6 dBm, slow_cold: the clamp's capacitors on vout (crowbar, Miller network, junctions) take about 5 pC more than the power-good budget allows for
     - medium
     - budget noted; the run decides
     - start at slow_cold, pg_time
     - met: 0.77 us at slow_cold
   * - B7
     - 5 mA: with the adaptive tail the crossover reaches about 180 kHz, not under 100 kHz, and the OTA output is near its top at slow_cold
     - low
     - none: the loop run gives the crossover
     - loop bench at every corner
     - not borne out: crossover 52 to 94 kHz at 5 mA, margin 88 to 92 degrees
   * - B8
     - the drop and clamp benches need microseconds of 900 MHz transient to settle, close to the 4 minute limit per run
     - low
     - the clamp gate is preset from a copy of the shunt at the run's corner; runs are timed
     - CPU time in the README
     - see the README

Review of the changed plan
--------------------------

The plan was changed after the runs listed under "Findings on the landed design" below: an RF limiter at the pin, an adaptive clamp tail with a level boost, compensated clamp taps and presets by operating point. One more reviewer, with only the specification and the changed plan, hunted for faults it could show by hand calculation or a short run of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Now
   * - C1
     - below the clamp level, a boost that pulls the gate down at full strength keeps the shunt off but also draws its full current from vout (the quiescent row at 1.0 V, the efficiency rows near 1.0 V)
     - high
     - the downward part of the tail is a replica of the shunt (1/10 of its width), so it carries nothing while the shunt is off; the upward boost has a dead zone above the level
     - idle bench (iq, shunt_leak); steady rows
     - met: iq and shunt_leak in the CI run, see the README
   * - C2
     - a detector at 5 to 360 nA between 1.1 and 1.6 V of pin amplitude moves its output in microseconds, far slower than a 10 ns edge
     - high
     - four copies of the bias diode on x with a 16 times PMOS mirror (32 in the 1.8 V range until the clamp's shunt copy took over the steady state, see the review of the shunt-current limiter), so the detector gives microamps 0.1 V past its threshold
     - surge bench, 10 ns edge, every corner
     - partly: in steady state the pin is held, and on a 1 us ramp too except in the 1.8 V range at slow_cold (B4); on a 10 ns edge the detector, driver and switch gate need 6 to 8 ns and the pin reaches about 2.0 V first (doc/failures.md, three variants), listed
   * - C3
     - the limiter runs from vout, so on an empty store at slow_cold it cannot act during the first nanoseconds of a +10 dBm surge
     - high
     - none within the limiter: a Vth-based clipper cannot hold the corner window (scratch runs of diode voltages at 10 and 200 nA, see the architecture); recorded as open with its best figure
     - surge bench, empty store, 10 ns edge
     - open, listed in signoff/pending with the figures of the CI run
   * - C4
     - the nbias kick capacitor, left on the line, pulls nbias down when vout falls in a power drop and starves every tail at the moment the shunt must let go
     - high
     - the kick goes through a PMOS switch that pg opens, and an NMOS that pg gates resets the kick node while pg is low
     - drop bench, both ranges, every corner
     - met: drop_pg and drop_vout in the CI run
   * - C5
     - a limiter inside the clamp loop (driven from the clamp gate) fights the clamp's release on a drop and adds a pole to the clamp loop
     - high
     - the limiter is a local amplitude regulator on the pin only, with its own vref-referenced threshold; the clamp takes what the rectifier delivers
     - drop and loop benches
     - met: pm_light, pm_full, drop rows in the CI run
   * - C6
     - vout must stay near 2.0 V in the 1.8 V range during a surge, since the top transistor's gate-to-bulk voltage is vout plus its VGS, and the comparator is stressed above 2.6 V
     - medium
     - the boost catches a fast rise, and the limiter holds the pin; device voltages are rows
     - surge bench, devstress on every device
     - see surge rows in the README and signoff/pending
   * - C7
     - the new rows and the extracted rectifier add CPU time to a CI run that already took 193 CPU-minutes
     - medium
     - runs end when their figure has settled instead of at a fixed length, the surge runs end 0.4 us after the edge, and the pg steps are fine only across the limits
     - CPU table in the README
     - see the README
   * - C8
     - the detector's current returns to vref at +10 dBm and could load the chip's reference
     - low
     - the clamp bench prints the current returned into vref at +10 dBm, and a project row holds it to the plan's 0.5 uA budget
     - clamp bench, vref_load row
     - see the README

Review of the shunt-current limiter
-----------------------------------

The plan was changed once more after the clamp bench showed the rectifier carrying 23 to 116 uA into the clamp level at +10 dBm: the clamp now feeds a copy of its shunt current into the limiter's switch gate, the detector has one threshold for both ranges, and the detuning capacitor is 2.5 pF. One more reviewer, with only the specification and that plan, hunted for faults by hand calculation and small decks of its own on the kit's models. The plan then described the copy as three tenths "from the mirror that feeds the adaptive tail", which the reviewer read as 3/100 of the shunt current, and D1 follows from that reading. It also checked three cases that it found no fault in: the open detuner adds about 1 fF to the pin (69 to 70 fF at tt), the copy leaves the quiescent current alone, and a reduced model of the drop released the switch within 160 ns.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Now
   * - D1
     - with a copy of 3/100 of the shunt current, det reaches the switch's threshold only at 70 to 105 uA of shunt current, so the top gate and the replicas stay where they were
     - high
     - the copy is 3/20 of the shunt current itself (1.5 times the tail's mirror diode), so det reaches about 0.9 V at 10 to 20 uA; the plan now gives the fraction of the shunt current
     - clamp bench, ishunt_ma printed; clamp_thick and clamp_replica rows
     - see the README
   * - D2
     - the shunt, det, the limiter and the rectifier form a second loop around the clamp loop with a gain of hundreds and several poles near 1 MHz, so it can ring or oscillate, and the loop bench cannot see it
     - high
     - shown by a scratch run of the drop bench at tt in the 1.2 V range with a copy of 3/10: after the +10 dBm edge the shunt current rang between 2 and 60 uA at about 5 MHz and settled in about 1.5 us. The copy is 3/20, which trades ringing against the current held in the clamp (1/10 and 2/10 compared in doc/failures.md), and the drop's step comes at 2 us
     - drop bench, drop_from_settled (drift before the step); clamp bench, clamp_settled; both at three corners and the clamp at the six crossings
     - see the README and runs/crossings
   * - D3
     - in the 1.2 V range det cannot rise above vout, so the closed 2.5 pF branch gives at most about 1.9 pF at slow_cold and the switch saturates
     - medium
     - none: the clamp bench shows the branch holding the shunt at 9 to 17 uA in the 1.2 V range at tt and fast_hot (scratch runs), and the replica and device rows are read at every corner
     - clamp bench, clamp_replica, clamp_thick, clamp_thin rows; runs/crossings
     - see the README
   * - D4
     - the detector's threshold is not stated; with k = 0.73 it sits near vref/k = 0.82 V, inside the -6 dBm swing, and one threshold for both ranges must be high enough for 1.8 V at every corner yet low enough for the thin-oxide devices
     - medium
     - the plan's budget table gives the threshold as vref/k; its cost at -6 dBm shows in the efficiency rows (eff_6dbm 12.70 % in a scratch run against 12.72 % before, tt), and the 1.8 V range reaches its level at ss, -40 C with fast passives
     - eff_6dbm and eff_6dbm_all rows; clamp bench at the six crossings (runs/crossings)
     - see the README and runs/crossings
   * - D5
     - the loop bench leaves det unloaded
     - low
     - the loop bench hangs the limiter, with rf on gnd, on det
     - loop bench, pm_light and pm_full rows
     - see the README

Findings on the landed design
-----------------------------

Runs of the landed design with ``signoff sim`` found that several figures read transients, and that the cause was the clamp. Each finding, what was done, and the run that now covers it:

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Now
   * - L1
     - the steady bench's ``.ic`` under ``uic`` was shared into the empty inner plate of the store (0.071 V after 1 ps), so steady figures were start-up runs; ss_hot stopped at the first step
     - high
     - presets held during the operating point, with rshunt=1e11; every preset bench prints preset_err_mv, held to 20 mV by project rows
     - runs/presets (the old and the new preset, first 2 ns); steady_preset, clamp_preset, drop_preset, surge_preset rows
     - met in the CI run
   * - L2
     - steady figures not settled: b5 climbing 25 to 30 mV in the last 0.4 us, vload above the clamp level
     - high
     - the steady, start and clamp benches run until the figure and the clamp gate have stopped moving, 0.5 us at a time up to a cap, and print the drift; the clamp's boost now starts about 8 mV of t12 above the level, so the clamp settles at light load
     - steady_settled, start_settled and clamp_settled rows at every corner
     - see the README and signoff/pending
   * - L3
     - the clamp acted in a surge only through its Miller coupling: peak vout 2.99 V at slow_cold in the 1.8 V range, 2.43 V at tt in the 1.2 V range
     - high
     - RF limiter at the pin, adaptive tail, level boost; crowbar, diode limiter and hand-over mirror removed
     - surge bench, 24 cases; surge_vout row
     - see the README
   * - L4
     - the clamp loop's light-load crossover of 16 to 31 kHz let vout overshoot at start-up and fall back at 5 to 16 mV/us, so start_6dbm_hold read a transient; clamp and drop benches drove the shunt gate through a bench switch and a servo
     - high
     - bench switches and servos removed; the clamp bench starts with the gate at its no-power state; start-up read once settled
     - clamp, start, drop benches; start_peak and start_settled rows
     - see the README
   * - L5
     - the drop from +10 to -8 dBm kept pg with 3 mV to spare at slow_cold
     - high
     - kick released by pg (C4), drop_vout row at the highest falling threshold plus 30 mV
     - drop bench, drop_vout and drop_pg rows
     - see the README
   * - L6
     - at the crossings, steady at ss with fast passives gave no figure, and the clamp ran at two crossings only
     - medium
     - make crossings runs every block's shortest bench at the six crossings
     - runs/crossings
     - see runs/crossings and runs/README.md

Findings near sensitivity
-------------------------

Runs of commit cd096cc near the sensitivity point (the sensitivity search at tt, single steady points with ``signoff sim``, and a clean CI run) found the sensitivity at -10.0 dBm against the specification's -12 dBm. Each finding, what was done, and the run that now covers it:

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Now
   * - E1
     - sensitivity -10.0 dBm at tt (-10.25 dBm gave 0.961 V), while the rectifier alone behind its own match reached -11.0 dBm
     - high
     - E2 to E6 below, then the match solved last at the new sensitivity point
     - sens bench at tt; runs/match
     - -11.25 dBm at tt in the sensitivity search (runs/match, and the CI run in the README)
   * - E2
     - the product's match was solved at -8 dBm on an earlier circuit and passed 67.9% of the available power at -10 dBm, where a match for that pin passes 77.5%
     - high
     - the match is solved from the pin's large-signal impedance at the lowest power that holds 1.0 V into 10 uA with pg high, tt, extracted rectifier, repeated until it moves about 1%; the rows at higher power are checked against it
     - runs/match (each round's pin and match); every row of the CI run
     - 59.14 nH and 52.2 fF from the pin at -11.25 dBm (2918 ohm, 0.470 pF), which passes 77.7% of the available power; the -8 dBm match passed 52.8% there
   * - E3
     - b1 stood 0.36 V above gnd where b2 to b5 stood 0.55 to 0.67 V above their nodes, and the first stage gave half the step of the others
     - medium
     - b1 is one auxiliary step above gnd, where the other bias nodes gather the surplus of two or more steps. b1 is fed from the first auxiliary node through 1.2 Mohm, so that the ladder from b2 lifts it to 0.50 V. The gain at -10 dBm was 0.02 dB, because the second stage gave back what the first gained, so the output near sensitivity is set by the auxiliary chain's whole height
     - steady bench prints bias1_v to bias5_v and the stage steps; runs/stage
     - first stage 0.214 V against 0.151 V at -10 dBm, tt (runs/stage)
   * - E4
     - each odd gate sat I x 300 kohm above its replica's gate, so the odd transistors reversed up to 1.30 uA at -6 dBm, 20 uA, fast_hot (limit 0.5 uA), which clamp_replica did not show
     - high
     - the odd gate resistors start at the replica's gate, past the current limit, so each odd gate sits at its replica's VGS; the steady bench prints each odd transistor's reverse current from a probe copy outside the circuit (window's gate and drain, 1 V from pump side to drain)
     - steady_irev_8dbm and steady_irev_6dbm rows at every corner
     - see the README
   * - E5
     - every bulk on gnd, so D5 to D8 work against 0.5 to 1.0 V of source-to-bulk voltage
     - medium
     - none: bulks on the lower DC node in isolated p-wells gain about 0.28 dB at -10 dBm, tt, each version behind its own match (1.2349 V against 1.1870 V), under the 0.3 dB that would pay for the wells; signoff's extraction also cannot carry the kit's isolbox ("Magic can't extract the isolbox"), and lvs does not know it
     - runs/bulks
     - bulks stay on gnd; the bulk version is kept in runs/bulks
   * - E6
     - sizes not weighed near sensitivity
     - medium
     - block sweep of width, pump, gate capacitors and auxiliary pumps at -10 dBm, tt, each point behind its own match; 20u transistors (10u replicas) with 300 fF gate capacitors gain 0.44 dB on the extracted layout, pumps and auxiliary pumps nothing worth keeping
     - runs/sizes; allur_rect configuration (drc, lvs, extraction, rect_out)
     - taken, with the match solved again (E2)
   * - E7
     - the sensitivity point dipped to 0.842 V and recovered with a 4 us time constant, still rising at its 10 us cap, so the figure was about 0.16 dB pessimistic and the points were the longest runs of CI
     - high
     - the sensitivity points also preset b1 to b5 and the auxiliary top node near their settled heights at the operating point, checked 1 ns in with the store and chain nodes; the search's first round is the new bracket. The steady rows keep the store and chain presets only, because the bias nodes move 13 to 58 mV in the first nanosecond at the other corners (runs/settle)
     - sens bench, preset_err_mv of each point; runs/settle
     - both points of the search stop at their first check, 2.5 us (runs/match)
   * - E8
     - quiescent current 1.08 uA at 1.0 V, 11% of the load near sensitivity
     - low
     - none: by block (runs/iq), only the clamp's level-boost follower and dead zone (272 nA) could wait for the clamp level, worth about 0.03 dB, while boost timing sets surge_vout and the light-load phase margin (A1)
     - idle bench, iq row; runs/iq
     - 1.08 uA at tt, unchanged
   * - E9
     - model_agree compared clamp levels only, since every point from -8 to 0 dBm sits at the clamp level
     - medium
     - model bench compares two points below the clamp level, each its own preset run: 10 uA at 0.5 dB above the sensitivity, and the power that gives about 1.1 V into 20 uA
     - model_low, model_low_settled, model_low_floor and model_low_below_clamp rows at tt
     - see the README
   * - E10
     - the surge device rows miss on a 10 ns edge because the thin-oxide auxiliary diodes see 2.6 to 2.8 V before the limiter's detector can act
     - high
     - one attempt in the auxiliary devices themselves, two thin diodes in series in each position, raised the worst thin-oxide VDS from 2.76 to 2.99 V at tt, because the midpoint follows the low terminal (doc/failures.md, Limiter); the rows stay open
     - surge bench; runs/sizes/checks
     - open, in signoff/pending

Review of the sensitivity plan
------------------------------

The plan for E2 to E9 (a match at the sensitivity point, the first stage, bulks on DC nodes, sizes, quiescent gating, bias presets with a start-up row at every corner, the model below the clamp, and stronger auxiliary devices) was reviewed by one more reviewer, with only the specification and that plan, by hand calculation and scratch decks on the kit's models. The block runs that weighed the bulks and sizes came before the design work that followed from them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Now
   * - A1
     - a step from -8 to +10 dBm with the clamp OTA and follower gated off below the clamp level: vout reaches 1.45 V in 30 to 60 ns, while a 50 to 90 nA branch wakes in 0.5 to 1 us; the saving is about 0.12 dB
     - high
     - quiescent gating dropped (E8)
     - surge and drop benches unchanged
     - not built
   * - A2
     - thick-oxide or stacked auxiliary diodes cannot reach the top node's 2.2 V from a 0.7 to 0.8 V pin at -8 dBm, slow_cold, and thick devices would see about 3.4 V in a surge
     - high
     - the one attempt was a stack of thin diodes, which failed in the surge bench before any start-up run (E10); a limiter path that works without vout is the next candidate
     - surge bench at tt, runs/sizes/checks
     - open
   * - A3
     - with the bias nodes preset, the sensitivity row becomes "holds once biased", and a self-biased auxiliary chain could hold at a power where it cannot start
     - high
     - taken in part: the steady rows keep bias nodes from their DC state, and only the sensitivity points preset them; the start-up from an empty store stays at -8 dBm, at tt in CI, and at slow_cold and fast_hot in runs/settle (power-good at 1.82 and 1.04 us). A sensitivity point from the store and chain presets alone at the figure's power was run to 20 us (runs/sens-empty).
     - runs/settle; start rows; runs/sens-empty
     - the point at -11.25 dBm, tt, with the bias nodes from their DC state reads 0.9953 V at 20 us, rising 0.73 mV over 0.4 us, and approaches about 1.009 V with a time constant of about 7.6 us, where the preset point reads 1.0100 V (runs/sens-empty); a start from an empty store at the sensitivity power is not run
   * - A4
     - through the new match the -6 dBm pin could swing past the limiter's threshold (vref/0.73, about 0.82 V) and detune the operating point
     - medium
     - none needed if the efficiency rows hold; eff_6dbm and out_6dbm_20ua are read at -6 dBm, 20 uA against the new match
     - steady at -6 dBm, every corner
     - see the README
   * - A5
     - a match solved near -12 dBm passes less at the heavily loaded start-up pin, and larger transistors add charge, so pg_time at slow_cold could reach about 1.0 us
     - medium
     - pg_time at slow_cold checked against the final match and sizes before CI
     - pg_time row at every corner
     - see the README
   * - A6
     - a series coil and shunt capacitor can match only up to about 5.3 kohm at 0.407 pF and 4.1 kohm at 0.45 pF, so a larger pin capacitance may leave no match
     - medium
     - tools/lmatch.py fails when the pin's capacitance exceeds what the match can take; the pin reads 0.470 pF and 2918 ohm at the sensitivity point, which leaves 52 fF for the shunt capacitor
     - tests/test_lmatch.py; runs/match
     - solved, with a small margin
   * - A7
     - in isolated p-wells a pump node 1.1 V below its well forward-biases a junction over nBuLay, a vertical NPN that the isolbox model does not carry
     - medium
     - bulks not taken (E5)
     - runs/bulks
     - not built
   * - A8
     - the reverse-current probe applies 1 V, while the odd transistor's reverse VDS peaks higher
     - low
     - none: the pump node's positive peak above the drain is about the pump amplitude plus half a stage step (0.53 to 0.9 V from -11 to -6 dBm), and the transistor reverses only over that part of the cycle, so the DC current at 1 V bounds its mean reverse current
     - steady_irev rows
     - see the README
   * - A9
     - start rows at slow_cold and fast_hot would cost 7 to 17 CPU-minutes each, and points below the clamp added as downward steps wait on bias nodes discharging through nanoamp replicas
     - medium
     - no start rows were added; each point below the clamp is its own preset run
     - model bench, model_low_settled; README CPU table
     - see the README
   * - A10
     - 600 kohm with 150 fF already gives about 95 ns at slow_cold, and larger hold capacitors make it longer
     - low
     - halving the resistors with 300 fF lost the whole 0.27 dB of the larger capacitors (runs/sizes), so the gate networks run at about 100 ns; pg_time, start and drop rows carry the cost
     - pg_time, start and drop rows
     - see the README

Findings on the 20u chain
-------------------------

The CI run of commit c104cd7 and a ``signoff run --only spec`` of the same commit on this machine found two rows missed and one planted fault no longer caught, and the CI run of commit 5849e2b found the rectifier's own configuration failing (G4). Each finding, what was done, and the run that now covers it:

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Now
   * - G1
     - clamp_replica 292 nA at +10 dBm, fast_hot, 1.8 V range (250 nA): the first replica. The limiter holds c1 near 0.40 V while n2 sits at 0.58 V, so the ladder from b2 (RA2 and RB2) pushes about n2 / 1.2 Mohm into b1, and 1.2 Mohm from c1 took little of it back
     - high
     - b1 fed from c1 through 300 kohm: 219 nA in a scratch run of the clamp deck at fast_hot, 1.8 V range (a 600 kohm limit on the first replica alone gave 232 nA, 600 kohm from c1 256 nA, no feed 304 nA). At tt the sensitivity stays -11.25 dBm (1.0100 V against 1.0138 V) and the largest reverse current at fast_hot, -6 dBm falls from 0.468 to 0.278 uA
     - clamp_replica row at every corner
     - see the README
   * - G2
     - drop_from_settled 7.9 mV at slow_cold and 6.1 mV at tt, 1.2 V range (5 mV): the stronger chain takes the clamp longer to its level, and the step at 2 us came while vout still rose
     - medium
     - the step comes at 2.5 us, where the clamp bench settles in both cases
     - drop_from_settled row at every corner
     - see the README
   * - G3
     - the planted rectifier fault left 18.1 uA in the fitted chain at -8 dBm (22.5 uA clean), above rect_current_8dbm's 12 uA, so the fault was not caught
     - high
     - a row on the model's own sensitivity, model_sens, at most -10.75 dBm (the model_low point): -11.50 dBm clean, -9.75 dBm under the fault; the fault now names that row
     - faults check; runs/model-fault-20u
     - see the README
   * - G4
     - in the CI run of commit 5849e2b allur_rect ended in SIGNOFF FAIL: rect_out 0.890 V at fast_hot (1.0 V) and rect_settled 5.6 mV at slow_cold (5 mV). The rectifier bench shares the source and so the product's match, solved for a pin with the limiter's and wiring's 0.18 pF on it; the rectifier's pin alone read 3310 ohm and 0.287 pF behind it, detuned
     - high
     - the source takes the match as a parameter, and the rectifier bench has a match solved for its own pin at -8 dBm, tt (55.16 nH, 0.2661 pF, three rounds), with presets at the slow_cold heights of a 12 us run behind it: 1.4230 V at fast_hot, 1.5707 V at tt and 1.6930 V at slow_cold, at most 0.22 mV of drift
     - allur_rect configuration, rect_out and rect_settled at every corner; runs/match
     - see the README

Review of the gate bleed
------------------------

Started from the RF-off operating point instead of from 0 V, the start bench found F1, and the plan gained a nanoamp gate bleed from nbias. One more reviewer, with only the specification and that plan, hunted for faults with small decks of its own on the kit's models and found B1 to B4. It found none in the hold with the RF off, the charge through the shunt on the ramp, the bleed's load on nbias, the surge, the power drop, leakage, quiescent current or sensitivity.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Now
   * - F1
     - slow_cold, -6 dBm, RF-off operating point: shunt gate at 0.19 V rises to 0.67 V, pg_time 1.091 us
     - high
     - 2 to 3 nA gate bleed from nbias, balanced on mir
     - pg_time
     - see the README
   * - B1
     - -6 dBm from the RF-off point: the 216 fF kick lifts an nbias line that is already settled, so the limiter detector and every nbias mirror run high while the store charges
     - high
     - none: whole-circuit starts from that state meet every start row. nbias peaks 0.14 to 0.15 V above its level and det reaches 0.77 V at slow_cold, and pg rises at 0.780 us there, against 0.903 us from 0 V
     - start bench at every corner; runs/start-op
     - see the README
   * - B2
     - the limiter's text puts its threshold near 1.1 V, but k = 0.73 puts it near 0.82 V, inside the -6 dBm swing
     - medium
     - none in this change, which leaves the limiter and its text as they were; every -6 dBm row holds at every corner
     - steady and start rows at -6 dBm
     - the limiter's text is unchanged
   * - B3
     - the OTA must hold an offset to supply the bleed, 4 to 9 mV at vout in the 1.2 V range and 6 to 13 mV in the 1.8 V range
     - low
     - a matching sink on mir: pm_light at fast_hot 71.0 deg, against 71.2 deg without a bleed and 64.0 deg with the bleed on the gate alone
     - loop bench; clamp12 and clamp18
     - see the README
   * - B4
     - a 16 um channel lies outside the kit's model range for sg13_hv_nmos (0.45 to 10 um)
     - low
     - two 0.5u by 8u in series on each node
     - idle, loop and start benches
     - see the README
