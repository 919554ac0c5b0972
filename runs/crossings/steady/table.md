| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.0574 | V | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.0574 | 1.276 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 7.0543 | % | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 7.0543 | 10.274 | missed on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.0574 | V | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.0574 | 1.276 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 7.0543 | % | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 7.0543 | 10.274 | missed on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 3.558 | mV | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.007 | 3.558 | met on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 3.558 | mV | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.007 | 3.558 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 1.345 | mV | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.122 | 1.345 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 1.345 | mV | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.122 | 1.345 | met on the schematic |
