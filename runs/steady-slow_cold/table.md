| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.1266 | V | slow_cold iload=1e-05 pin_dbm=-8 | 1.1266 | 1.1266 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 11.725 | % | slow_cold iload=2e-05 pin_dbm=-6 | 11.725 | 11.725 | met on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.2135 | V | slow_cold iload=2e-05 pin_dbm=-6 | 1.2135 | 1.2135 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 11.725 | % | slow_cold iload=2e-05 pin_dbm=-6 | 11.725 | 11.725 | met on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 3.353 | mV | slow_cold iload=1e-05 pin_dbm=-8 | 3.353 | 3.353 | met on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 2.965 | mV | slow_cold iload=2e-05 pin_dbm=-6 | 2.965 | 2.965 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 1.103 | mV | slow_cold iload=1e-05 pin_dbm=-8 | 1.103 | 1.103 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 2.091 | mV | slow_cold iload=2e-05 pin_dbm=-6 | 2.091 | 2.091 | met on the schematic |
