Design review
=============

The plan was reviewed three times before design work: once as first drawn, once more by reading alone, and again after it was amended for the second round's cases. Each reviewer had only the specification and the plan, and reported faults with a failing case. This table keeps every finding, the fix taken, and the test or run that covers it. "Now" says where each stands in the current design; figures name the run that made them (``runs/`` or the CI run of ``signoff run signoff/allur.toml``).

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
     - open
   * - R2
     - ss, -40 C, -8 dBm: plain thick-oxide auxiliary diodes cannot lift b3 to b5 (about 1.1 V of threshold against a 0.4 to 1 V swing)
     - high
     - auxiliary diodes compensated themselves; every bk at 90% of target at every corner
     - steady prints each bk above its reference and its drift, every corner
     - open
   * - R3
     - ff, 85 C, -8 dBm: an unbounded replica current is mirrored backwards by each odd transistor, up to the load current
     - high
     - replica current bounded; width ratio times replica current under 0.5 uA
     - steady at fast_hot, -8 and -6 dBm, prints each replica current
     - open
   * - R4
     - tt, -8 dBm: odd gates behind 1 Mohm follow their RF source through Cgs and lose half the compensation
     - medium
     - about 150 fF cmim from each odd gate to n(2k-2), gate resistor at most 600 kohm
     - steady at tt prints each odd gate's 900 MHz amplitude, under 10% of Vp
     - open
   * - R5
     - ff, 85 C: five-transistor stages with thin NMOS inputs bottom out at 0.42 to 0.6 V, so the shunt leaks several uA at 1.10 V and the comparator's low level sits on the inverter's threshold
     - high
     - PMOS-input clamp OTA with grounded mirror and weak gate pull-down; comparator pair sized for 0.25 V of VGS; ratioed inverter
     - idle at 1.10 V and pg, both at fast_hot
     - open
   * - R6
     - slow_cold, 1.8 V range, +10 dBm onto an empty store: vout peaks near 2.9 V, thin-oxide devices overstressed
     - high
     - surge bench and budget; see also N1 and S2
     - surge bench at every corner, both ranges, 10 ns edge and 1 us ramp
     - open
   * - R7
     - ss, -40 C, -6 dBm: store, chain capacitors and slower gate RC give 1.02 to 1.11 us against 1.0 us
     - medium
     - budget drawn at slow_cold; gate RC under 60 ns at typical
     - pg_time at slow_cold
     - open
   * - R8
     - ss, -40 C: a pass switch on a 0.6 V tap has gigaohms of resistance and the comparator cannot follow
     - medium
     - no switch in series with the comparator; hysteresis from an NMOS shorting six bottom units
     - pg bench at slow_cold; pg_time at slow_cold
     - open
   * - R9
     - tt, -6 dBm, 50 kohm at 1.000 V: 7.96%, and the rectifier needs 12.6%, not 10%
     - medium
     - budget corrected; match checked at -6 dBm and 20 uA
     - steady at -6 dBm, tt
     - open
   * - R10
     - 41 to 45 RF transients at up to 4 minutes each, serial searches, 80 mismatch runs: about 170 CPU minutes
     - medium
     - states preset, sensitivity in four runs side by side, CPU time per bench recorded
     - a timed whole ``signoff run`` with per-bench CPU time in the README
     - open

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
     - open
   * - S2
     - +10 dBm onto an empty store, 10 ns edge: the detector needs up to 150 ns, the hysteresis switch moves the clamp taps to 10/28 and 5/28 (1.68 V and 3.36 V), and a 500 nA OTA needs over 1 us to lift the shunt gate
     - high
     - clamp taps from a second string that hys does not touch; RC-triggered crowbar and static limiter independent of pg
     - surge bench, project rows; divider check in runs
     - open
   * - S3
     - slow_cold, -8 dBm: presetting bias and gate nodes hides an auxiliary chain that cannot start from empty
     - high
     - steady presets only the store and n2, n4, n6; auxiliary, bias and gate nodes start at 0 V
     - steady at every corner
     - open
   * - S4
     - 1.8 V range at 1.855 V: the comparator's low level is about 1.06 V, the inverter's PMOS has 0.8 V of drive, and pg can fall at fast NMOS, slow PMOS, 85 C; the pg bench stopped at 1.3 V
     - medium
     - ratioed inverter sized for the 1.8 V range; pg bench ramps to 2.05 V with range18 high
     - pg bench, project row pg_hold18
     - open
   * - S5
     - slow_cold: a 0.05 V/us ramp adds comparator delay to rise_v and subtracts it from fall_v, so 20 mV of true hysteresis reads as about 58 mV
     - medium
     - pg bench crosses each threshold in 5 mV steps held 5 us, and takes the thresholds from the step levels
     - pg bench at every corner and over mismatch
     - open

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
     - open
   * - N2
     - the clamp loop (gate and store both near-integrators, tap pole) has -18 degrees of margin at 1 uA
     - high
     - compensation designed on its own and shown at 1 uA, mid-range and 5 mA
     - loop bench, pm_light and pm_full at every corner
     - open
   * - N3
     - a drop from +10 to -8 dBm with k = 0.27 takes vout below 0.85 V in both ranges
     - medium
     - adaptive OTA tail (as S1)
     - drop bench
     - open
   * - N4
     - bias nodes charged only through a replica current limit of 50 nA need microseconds, not 150 ns; 600 kohm with 150 fF is 90 ns
     - high
     - auxiliary stages charge the bias nodes directly, the limit sits in series with each replica only; gate RC cut to fit 60 ns
     - start at -6 dBm, slow_cold (pg_time); steady drift figures
     - open
   * - N5
     - with bias nodes from 0 V, the preset store droops before the bias exists and steady becomes a start-up run
     - medium
     - none beyond N4: the steady bench keeps its empty bias nodes (S3) and the bias must build up fast enough; the droop is part of what it measures
     - steady at every corner
     - open
   * - N6
     - CI aims at 30 minutes; a serial sensitivity search alone takes 16 minutes
     - low
     - sens runs four powers side by side
     - timed CI run
     - open
   * - N7
     - the pg bench drives a clamped output through its source and stops at 1.3 V in the 1.2 V range
     - low
     - the clamp is left out of the pg bench (it has its own string); the 1.2 V range steps up to 1.45 V
     - pg bench
     - fixed in the bench
