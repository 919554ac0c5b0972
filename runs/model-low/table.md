| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model output from -8 to 0 dBm at 10 uA against the transistors, largest difference | at most 50 | 6.83 | mV | tt | 6.83 | 6.83 | met on the schematic |
| Largest drift of vload over a settled window of the model bench, transistors and model, -8 to 0 dBm at 10 uA | at most 5 | 2.729 | mV | tt | 2.729 | 2.729 | met on the schematic |
| Model output below the clamp level against the transistors, largest difference: 0.5 dB above sensitivity into 10 uA and about 1.1 V into 20 uA | at most 50 | 32.8 | mV | tt | 32.8 | 32.8 | met on the schematic |
| Largest drift of vload over the settled window of either point below the clamp level, transistors and model | at most 5 | 2.535 | mV | tt | 2.535 | 2.535 | met on the schematic |
| Transistor output at the points below the clamp level, lowest: the points must hold at least 1.0 V | at least 1 | 1.0799 | V | tt | 1.0799 | 1.0799 | met on the schematic |
| Transistor output at the points below the clamp level, highest: the points must stay under the clamp's reach | at most 1.2 | 1.1165 | V | tt | 1.1165 | 1.1165 | met on the schematic |
| Current that the fitted rectifier and auxiliary chain deliver into 1.25 V at the model's -8 dBm pin amplitude: at least the 10 uA load and 1.4 uA of quiescent current, rounded up | at least 12 | 17.294 | uA | tt | 17.294 | 17.294 | met on the schematic |
