| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power-good after power applied at -6 dBm, empty 10 pF store, load switch open (extracted rectifier) | at most 1 | 0.7797 | us | slow_cold pin_dbm=-6.0 | 0.6845 | 0.7797 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: power-good | at most 2 | 0.7797 | us | slow_cold pin_dbm=-6.0 | 0.6845 | 0.7797 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: output held into 10 uA after power-good | at least 1 | 1.258 | V | slow_cold pin_dbm=-6.0 | 1.258 | 1.2606 | met on the schematic |
| Whole circuit from an empty 10 pF store at -6 dBm: output held into 10 uA after power-good, every corner | at least 1 | 1.258 | V | slow_cold pin_dbm=-6.0 | 1.258 | 1.2606 | met on the schematic |
| Drift of vload over the start-up hold window at -8 dBm | at most 5 | 2.72 | mV | fast_hot pin_dbm=-6.0 | 2.058 | 2.72 | met on the schematic |
| Drift of vload over the start-up hold window at -6 dBm | at most 5 | 2.72 | mV | fast_hot pin_dbm=-6.0 | 2.058 | 2.72 | met on the schematic |
| Peak vout during start-up from an empty store at -8 dBm, 1.2 V range | at most 1.45 | 1.3631 | V | tt pin_dbm=-6.0 | 1.317 | 1.3631 | met on the schematic |
| Peak vout during start-up from an empty store at -6 dBm, 1.2 V range | at most 1.45 | 1.3631 | V | tt pin_dbm=-6.0 | 1.317 | 1.3631 | met on the schematic |
