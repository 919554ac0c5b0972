| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sensitivity: lowest available power holding 1.0 V into 10 uA (stretch) | at most -12 | -10 | dBm | tt | -10 | -10 | missed on the schematic (stretch) |
