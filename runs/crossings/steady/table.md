| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.0485 | V | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.0485 | 1.2758 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 6.9368 | % | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 6.9368 | 10.271 | missed on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.0485 | V | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.0485 | 1.2758 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 6.9368 | % | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 6.9368 | 10.271 | missed on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 3.603 | mV | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 0.137 | 3.603 | met on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 3.603 | mV | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 0.137 | 3.603 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 1.347 | mV | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.124 | 1.347 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 1.347 | mV | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.124 | 1.347 | met on the schematic |
