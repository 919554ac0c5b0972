# Bias presets 1 ns into the steady bench

Distance of each bias node and the auxiliary top node from its preset 1 ns into the steady bench at -8 dBm, in mV. The deck was the steady bench's `run.sp` from `signoff sim signoff/allur.toml steady --corner tt --at pin_dbm=-8 --at iload=1e-5` at commit 9bbd4b1, with its control section cut to a 1.2 ns transient and the header of the start bench's fast_hot run for fast_hot. The heights h1 to h5 are above each stage's DC node (0, vset/4, vset/2, 3 vset/4, vset) and htop above b5. The first set is the one in the bench (BIAS_ABOVE and TOP_ABOVE of `model/fit.py`).

| h1, h2, h3, h4, h5, htop (V) | Corner | vset (V) | b1 | b2 | b3 | b4 | b5 | top |
|---|---|---|---|---|---|---|---|---|
| 0.40, 0.55, 0.65, 0.71, 0.61, 0.28 | tt | 1.25 | 7.9 | -26.2 | -8.1 | -3.6 | -2.9 | -0.2 |
| 0.40, 0.55, 0.65, 0.71, 0.61, 0.28 | tt | 1.0 | -14.4 | -13.2 | -3.6 | -3.4 | -2.1 | -0.2 |
| 0.40, 0.55, 0.65, 0.71, 0.61, 0.28 | fast_hot | 1.25 | 6.7 | -40.0 | -23.6 | -15.9 | -4.6 | -1.1 |
| 0.40, 0.55, 0.65, 0.71, 0.61, 0.28 | fast_hot | 1.0 | -22.8 | -30.0 | -16.0 | -11.4 | -3.7 | -1.7 |
| 0.40, 0.50, 0.62, 0.71, 0.61, 0.28 | tt | 1.25 | -9.8 | -5.6 | -10.6 | -5.2 | -2.9 | -0.2 |
| 0.40, 0.50, 0.62, 0.71, 0.61, 0.28 | tt | 1.0 | -26.3 | -2.2 | -4.4 | -4.0 | -2.1 | -0.2 |
| 0.40, 0.50, 0.62, 0.71, 0.61, 0.28 | fast_hot | 1.25 | -16.0 | -11.4 | -24.2 | -21.9 | -4.6 | -1.1 |
| 0.40, 0.50, 0.62, 0.71, 0.61, 0.28 | fast_hot | 1.0 | -42.0 | -8.0 | -16.9 | -14.5 | -3.7 | -1.7 |
| 0.40, 0.45, 0.55, 0.63, 0.61, 0.28 | tt | 1.25 | -23.5 | 1.5 | -7.1 | -3.5 | -3.9 | -0.2 |
| 0.40, 0.45, 0.55, 0.63, 0.61, 0.28 | fast_hot | 1.0 | -58.4 | 0.7 | -11.2 | -10.3 | -5.4 | -1.8 |
| 0.38, 0.48, 0.58, 0.66, 0.64, 0.28 | tt | 1.25 | -1.3 | -9.1 | -7.0 | -3.5 | -4.0 | -0.2 |
| 0.38, 0.48, 0.58, 0.66, 0.64, 0.28 | tt | 1.0 | -17.1 | -3.7 | -2.5 | -2.2 | -3.3 | -0.2 |
| 0.38, 0.48, 0.58, 0.66, 0.64, 0.28 | fast_hot | 1.25 | -4.8 | -16.6 | -17.9 | -17.5 | -7.9 | -1.2 |
| 0.38, 0.48, 0.58, 0.66, 0.64, 0.28 | fast_hot | 1.0 | -30.1 | -11.4 | -11.9 | -11.0 | -6.4 | -1.7 |
| 0.34, 0.50, 0.62, 0.70, 0.64, 0.28 | tt | 1.25 | 33.0 | -26.8 | -11.3 | -4.1 | -3.4 | -0.2 |
| 0.34, 0.50, 0.62, 0.70, 0.64, 0.28 | fast_hot | 1.25 | 42.2 | -36.0 | -26.6 | -19.2 | -6.3 | -1.2 |

With no RF yet, each threshold-compensated auxiliary diode has the next bias node on its gate and conducts from one bias node into the one below, and XA1 and XA2 take b1 towards gnd. A node then moves by the difference of what it gets from above and loses below, so b1 rises when b2 stands far above it and falls otherwise. No set tried keeps every node within the bench's 20 mV at fast_hot. A source edge of 1 ns instead of 10 ns made it worse (the RF coupled into the nodes within the first period). The full steady runs gave 7.3 mV at slow_cold (vset 1.25), 14.3 mV at tt (vset 1.0) and 26.2 mV at tt (vset 1.25).
