# Quiescent current at 1.0 V, tt, by block

The idle bench (`benches/idle.sp`, 1.2 V range, vout ramped to 1.0 V and read from 30 to 40 us) with every block on its own 0 V source from vout, and the clamp's transistors that hang on vout split into groups the same way. The deck is the idle bench's `run.sp` from `signoff sim signoff/allur.toml idle --corner tt` with the sense sources added to a scratch copy of its `cells.spice`, at commit cd096cc. pg is high and the hysteresis switch open, so the detector string has all 34 units.

| Block | Part | Current (nA) |
|---|---|---|
| allur_clamp | level-boost follower, XFB1 to XFB3 | 262.6 |
| allur_clamp | OTA tail, XMT | 49.1 |
| allur_clamp | dead zone, XZ1 to XZ6 and the range inverter | 9.1 |
| allur_clamp | adaptive tail and shunt copy, boost mirror, shunt | 0.5 |
| allur_divider | detector string | 226.5 |
| allur_divider | clamp string | 226.5 |
| allur_pgdet | tail (five 50 nA copies) and pg pull-down | 256.4 |
| allur_bias | pbias branch | 49.3 |
| allur_limit | detector and driver, no RF | 0.2 |
| allur_switch | inverter | 0.0 |
| all | from the supply | 1080.3 |

The parts add up to the supply current within 0.1 nA.
