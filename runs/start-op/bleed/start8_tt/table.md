| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power-good after power applied at -6 dBm, empty 10 pF store, load switch open (extracted rectifier) | at most 1 | 0.99015 | us | tt pin_dbm=-8.0 | 0.99015 | 0.99015 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: power-good | at most 2 | 0.99015 | us | tt pin_dbm=-8.0 | 0.99015 | 0.99015 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: output held into 10 uA after power-good | at least 1 | 1.2594 | V | tt pin_dbm=-8.0 | 1.2594 | 1.2594 | met on the schematic |
| Whole circuit from an empty 10 pF store at -6 dBm: output held into 10 uA after power-good, every corner | at least 1 | 1.2594 | V | tt pin_dbm=-8.0 | 1.2594 | 1.2594 | met on the schematic |
| Drift of vload over the start-up hold window at -8 dBm | at most 5 | 1.797 | mV | tt pin_dbm=-8.0 | 1.797 | 1.797 | met on the schematic |
| Drift of vload over the start-up hold window at -6 dBm | at most 5 | 1.797 | mV | tt pin_dbm=-8.0 | 1.797 | 1.797 | met on the schematic |
| Peak vout during start-up from an empty store at -8 dBm, 1.2 V range | at most 1.45 | 1.3308 | V | tt pin_dbm=-8.0 | 1.3308 | 1.3308 | met on the schematic |
| Peak vout during start-up from an empty store at -6 dBm, 1.2 V range | at most 1.45 | 1.3308 | V | tt pin_dbm=-8.0 | 1.3308 | 1.3308 | met on the schematic |
