| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak vout in a surge to +10 dBm, 1.2 V range | at most 3.3 | 1.4366 | V | tt from_dbm=-99 range18=0 tedge=1e-06 | 1.3659 | 1.4366 | met on the schematic (stretch) |
