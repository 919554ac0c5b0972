| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.2126 | V | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.2126 | 1.4542 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 9.2777 | % | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 9.2777 | 13.343 | met on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.2126 | V | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.2126 | 1.4542 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 9.2777 | % | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 9.2777 | 13.343 | met on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 16.083 | mV | ss_hot iload=1e-05 pin_dbm=-8.0 | 6.311 | 16.083 | missed on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 16.083 | mV | ss_hot iload=1e-05 pin_dbm=-8.0 | 6.311 | 16.083 | missed on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 1.225 | mV | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.035 | 1.225 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 1.225 | mV | ss_cold_fast_passives iload=1e-05 pin_dbm=-8.0 | 1.035 | 1.225 | met on the schematic |
