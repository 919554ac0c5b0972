| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak vout in a surge to +10 dBm, 1.2 V range | at most 3.3 | 1.4692 | V | tt from_dbm=-8 range18=0 tedge=1e-08 | 1.3795 | 1.4692 | met on the schematic (stretch) |
