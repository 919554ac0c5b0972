| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shunt current at 1.10 V output, 1.2 V range | at most 0.5 | 0.0066417 | uA | fast_hot range18=0 vout_dc=1.1 | -2.7482e-05 | 0.0066417 | met on the schematic |
| Clamp loop phase margin at 1 uA shunt current, both ranges | at least 45 | 71.003 | deg | fast_hot ishunt=1e-06 range18=0 | 71.003 | 89.594 | met on the schematic |
| Clamp loop phase margin at 5 mA shunt current, both ranges | at least 45 | 98.234 | deg | fast_hot ishunt=0.005 range18=0 | 98.234 | 125.92 | met on the schematic |
| Quiescent current of clamp, detector, divider and open load switch at 1.0 V output, 1.2 V range | at most 2 | 1.3422 | uA | fast_hot range18=0 vout_dc=1.0 | 0.927 | 1.3422 | met on the schematic |
