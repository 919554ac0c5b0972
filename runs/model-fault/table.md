| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model output from -8 to 0 dBm at 10 uA against the transistors, largest difference | at most 50 | 6.98 | mV | tt | 6.98 | 6.98 | met on the schematic |
| Largest drift of vload over a settled window of the model bench, transistors and model, -8 to 0 dBm at 10 uA | at most 5 | 7.353 | mV | tt | 7.353 | 7.353 | missed on the schematic |
| Current that the fitted rectifier and auxiliary chain deliver into 1.25 V at the model's -8 dBm pin amplitude: at least the 10 uA load and 1.4 uA of quiescent current, rounded up | at least 12 | 4.847 | uA | tt | 4.847 | 4.847 | missed on the schematic |
