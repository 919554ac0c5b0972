| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power-good after power applied at -6 dBm, empty 10 pF store, load switch open (extracted rectifier) | at most 1 | 0.94112 | us | ss_cold_fast_passives pin_dbm=-6.0 | 0.62346 | 0.94112 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: power-good | at most 2 | 0.94112 | us | ss_cold_fast_passives pin_dbm=-6.0 | 0.62346 | 0.94112 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: output held into 10 uA after power-good | at least 1 | 1.255 | V | ff_hot_slow_passives pin_dbm=-6.0 | 1.255 | 1.2696 | met on the schematic |
| Whole circuit from an empty 10 pF store at -6 dBm: output held into 10 uA after power-good, every corner | at least 1 | 1.255 | V | ff_hot_slow_passives pin_dbm=-6.0 | 1.255 | 1.2696 | met on the schematic |
| Drift of vload over the start-up hold window at -8 dBm | at most 5 | 2.699 | mV | ff_hot_slow_passives pin_dbm=-6.0 | 0.282 | 2.699 | met on the schematic |
| Drift of vload over the start-up hold window at -6 dBm | at most 5 | 2.699 | mV | ff_hot_slow_passives pin_dbm=-6.0 | 0.282 | 2.699 | met on the schematic |
| Peak vout during start-up from an empty store at -8 dBm, 1.2 V range | at most 1.45 | 1.3525 | V | ss_hot pin_dbm=-6.0 | 1.3206 | 1.3525 | met on the schematic |
| Peak vout during start-up from an empty store at -6 dBm, 1.2 V range | at most 1.45 | 1.3525 | V | ss_hot pin_dbm=-6.0 | 1.3206 | 1.3525 | met on the schematic |
