| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clamp loop phase margin at 1 uA shunt current, both ranges | at least 45 | 64.026 | deg | fast_hot ishunt=1e-06 range18=0 | 64.026 | 86.556 | met on the schematic |
| Clamp loop phase margin at 5 mA shunt current, both ranges | at least 45 | 98.129 | deg | fast_hot ishunt=0.005 range18=0 | 98.129 | 116.16 | met on the schematic |
