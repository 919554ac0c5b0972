| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.1183 | V | slow_cold iload=1e-05 pin_dbm=-8 | 1.1183 | 1.2668 | met on the schematic |
| Largest \|VGS\| or \|VGD\| of a thin-oxide device | at most 1.65 | 2.735 | V | slow_cold from_dbm=-99 range18=0 tedge=1e-08 | 2.735 | 2.735 | missed on the schematic |
| Power-good rising threshold, both ranges | at least 0.8, at most 1.05 | 0.94 | V | tt range18=1 | 0.93499 | 0.94 | met on the schematic |
| Power-good rising threshold, mismatch | at least 0.8, at most 1.05 | 0.95 | V | tt temp=-40 sample 2 | 0.94 | 0.95 | met on the schematic |
| Sensitivity (stretch) | at most -12 | -10 | dBm | tt | -10 | -10 | missed on the schematic (stretch) |
| Model against the transistors | at most 50 |  | mV |  |  |  | not measured |
