| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rectifier alone at -8 dBm available, biased by the auxiliary chain, into 100 kohm and a 10 pF store | at least 1 | 1.0978 | V | fast_hot pin_dbm=-8 | 1.0978 | 1.3264 | met |
| Drift of that output over its 0.5 us averaging window, last 0.1 us against the first | at most 5 | 0.292 | mV | slow_cold pin_dbm=-8 | 0.161 | 0.292 | met |
