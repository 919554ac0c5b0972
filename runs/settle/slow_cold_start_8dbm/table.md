| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power-good after power applied at -6 dBm, empty 10 pF store, load switch open (extracted rectifier) | at most 1 | 1.823 | us | slow_cold pin_dbm=-8.0 | 1.823 | 1.823 | missed on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: power-good | at most 2 | 1.823 | us | slow_cold pin_dbm=-8.0 | 1.823 | 1.823 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: output held into 10 uA after power-good | at least 1 | 1.0963 | V | slow_cold pin_dbm=-8.0 | 1.0963 | 1.0963 | met on the schematic |
| Whole circuit from an empty 10 pF store at -6 dBm: output held into 10 uA after power-good, every corner | at least 1 | 1.0963 | V | slow_cold pin_dbm=-8.0 | 1.0963 | 1.0963 | met on the schematic |
| Drift of vload over the start-up hold window at -8 dBm, every corner | at most 5 | 4.982 | mV | slow_cold pin_dbm=-8.0 | 4.982 | 4.982 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm, every corner: power-good | at most 2 | 1.823 | us | slow_cold pin_dbm=-8.0 | 1.823 | 1.823 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm, every corner: output held into 10 uA after power-good | at least 1 | 1.0963 | V | slow_cold pin_dbm=-8.0 | 1.0963 | 1.0963 | met on the schematic |
| Drift of vload over the start-up hold window at -6 dBm | at most 5 | 4.982 | mV | slow_cold pin_dbm=-8.0 | 4.982 | 4.982 | met on the schematic |
| Peak vout during start-up from an empty store at -8 dBm, 1.2 V range | at most 1.45 | 1.1045 | V | slow_cold pin_dbm=-8.0 | 1.1045 | 1.1045 | met on the schematic |
| Peak vout during start-up from an empty store at -6 dBm, 1.2 V range | at most 1.45 | 1.1045 | V | slow_cold pin_dbm=-8.0 | 1.1045 | 1.1045 | met on the schematic |
