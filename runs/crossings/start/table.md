| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power-good after power applied at -6 dBm, empty 10 pF store, load switch open (extracted rectifier) | at most 1 | 0.73447 | us | ff_hot_slow_passives pin_dbm=-6.0 | 0.641 | 0.73447 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: power-good | at most 2 | 0.73447 | us | ff_hot_slow_passives pin_dbm=-6.0 | 0.641 | 0.73447 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: output held into 10 uA after power-good | at least 1 | 1.0883 | V | ff_hot_slow_passives pin_dbm=-6.0 | 1.0883 | 1.5141 | met on the schematic |
| Whole circuit from an empty 10 pF store at -6 dBm: output held into 10 uA after power-good, every corner | at least 1 | 1.0883 | V | ff_hot_slow_passives pin_dbm=-6.0 | 1.0883 | 1.5141 | met on the schematic |
| Drift of vload over the start-up hold window at -8 dBm | at most 5 | 9.765 | mV | ff_hot_slow_passives pin_dbm=-6.0 | 1.415 | 9.765 | missed on the schematic |
| Drift of vload over the start-up hold window at -6 dBm | at most 5 | 9.765 | mV | ff_hot_slow_passives pin_dbm=-6.0 | 1.415 | 9.765 | missed on the schematic |
| Peak vout during start-up from an empty store at -8 dBm, 1.2 V range | at most 1.45 | 1.5381 | V | ss_cold_fast_passives pin_dbm=-6.0 | 1.0987 | 1.5381 | missed on the schematic |
| Peak vout during start-up from an empty store at -6 dBm, 1.2 V range | at most 1.45 | 1.5381 | V | ss_cold_fast_passives pin_dbm=-6.0 | 1.0987 | 1.5381 | missed on the schematic |
