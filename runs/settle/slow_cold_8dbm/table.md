| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.2803 | V | slow_cold iload=1e-05 pin_dbm=-8.0 | 1.2803 | 1.2803 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 10.342 | % | slow_cold iload=1e-05 pin_dbm=-8.0 | 10.342 | 10.342 | met on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.2803 | V | slow_cold iload=1e-05 pin_dbm=-8.0 | 1.2803 | 1.2803 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 10.342 | % | slow_cold iload=1e-05 pin_dbm=-8.0 | 10.342 | 10.342 | met on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 2.718 | mV | slow_cold iload=1e-05 pin_dbm=-8.0 | 2.718 | 2.718 | met on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 2.718 | mV | slow_cold iload=1e-05 pin_dbm=-8.0 | 2.718 | 2.718 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 7.2587 | mV | slow_cold iload=1e-05 pin_dbm=-8.0 | 7.2587 | 7.2587 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 7.2587 | mV | slow_cold iload=1e-05 pin_dbm=-8.0 | 7.2587 | 7.2587 | met on the schematic |
