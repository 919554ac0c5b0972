| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power-good after power applied at -6 dBm, empty 10 pF store, load switch open (extracted rectifier) | at most 1 | 0.9492 | us | ss_cold_fast_passives pin_dbm=-6.0 | 0.62777 | 0.9492 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: power-good | at most 2 | 0.9492 | us | ss_cold_fast_passives pin_dbm=-6.0 | 0.62777 | 0.9492 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: output held into 10 uA after power-good | at least 1 | 1.2522 | V | ff_hot_slow_passives pin_dbm=-6.0 | 1.2522 | 1.2743 | met on the schematic |
| Whole circuit from an empty 10 pF store at -6 dBm: output held into 10 uA after power-good, every corner | at least 1 | 1.2522 | V | ff_hot_slow_passives pin_dbm=-6.0 | 1.2522 | 1.2743 | met on the schematic |
| Drift of vload over the start-up hold window at -8 dBm | at most 5 | 2.977 | mV | ff_cold pin_dbm=-6.0 | 1.093 | 2.977 | met on the schematic |
| Drift of vload over the start-up hold window at -6 dBm | at most 5 | 2.977 | mV | ff_cold pin_dbm=-6.0 | 1.093 | 2.977 | met on the schematic |
| Peak vout during start-up from an empty store at -8 dBm, 1.2 V range | at most 1.45 | 1.3519 | V | ss_hot pin_dbm=-6.0 | 1.3205 | 1.3519 | met on the schematic |
| Peak vout during start-up from an empty store at -6 dBm, 1.2 V range | at most 1.45 | 1.3519 | V | ss_hot pin_dbm=-6.0 | 1.3205 | 1.3519 | met on the schematic |
