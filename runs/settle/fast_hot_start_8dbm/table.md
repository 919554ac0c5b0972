| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power-good after power applied at -6 dBm, empty 10 pF store, load switch open (extracted rectifier) | at most 1 | 1.0365 | us | fast_hot pin_dbm=-8.0 | 1.0365 | 1.0365 | missed on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: power-good | at most 2 | 1.0365 | us | fast_hot pin_dbm=-8.0 | 1.0365 | 1.0365 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: output held into 10 uA after power-good | at least 1 | 1.2233 | V | fast_hot pin_dbm=-8.0 | 1.2233 | 1.2233 | met on the schematic |
| Whole circuit from an empty 10 pF store at -6 dBm: output held into 10 uA after power-good, every corner | at least 1 | 1.2233 | V | fast_hot pin_dbm=-8.0 | 1.2233 | 1.2233 | met on the schematic |
| Drift of vload over the start-up hold window at -8 dBm, every corner | at most 5 | 2.896 | mV | fast_hot pin_dbm=-8.0 | 2.896 | 2.896 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm, every corner: power-good | at most 2 | 1.0365 | us | fast_hot pin_dbm=-8.0 | 1.0365 | 1.0365 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm, every corner: output held into 10 uA after power-good | at least 1 | 1.2233 | V | fast_hot pin_dbm=-8.0 | 1.2233 | 1.2233 | met on the schematic |
| Drift of vload over the start-up hold window at -6 dBm | at most 5 | 2.896 | mV | fast_hot pin_dbm=-8.0 | 2.896 | 2.896 | met on the schematic |
| Peak vout during start-up from an empty store at -8 dBm, 1.2 V range | at most 1.45 | 1.2288 | V | fast_hot pin_dbm=-8.0 | 1.2288 | 1.2288 | met on the schematic |
| Peak vout during start-up from an empty store at -6 dBm, 1.2 V range | at most 1.45 | 1.2288 | V | fast_hot pin_dbm=-8.0 | 1.2288 | 1.2288 | met on the schematic |
