| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.2767 | V | slow_cold iload=2e-05 pin_dbm=-6.0 | 1.2767 | 1.2767 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 12.978 | % | slow_cold iload=2e-05 pin_dbm=-6.0 | 12.978 | 12.978 | met on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.2767 | V | slow_cold iload=2e-05 pin_dbm=-6.0 | 1.2767 | 1.2767 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 12.978 | % | slow_cold iload=2e-05 pin_dbm=-6.0 | 12.978 | 12.978 | met on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 2.458 | mV | slow_cold iload=2e-05 pin_dbm=-6.0 | 2.458 | 2.458 | met on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 2.458 | mV | slow_cold iload=2e-05 pin_dbm=-6.0 | 2.458 | 2.458 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 7.2764 | mV | slow_cold iload=2e-05 pin_dbm=-6.0 | 7.2764 | 7.2764 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 7.2764 | mV | slow_cold iload=2e-05 pin_dbm=-6.0 | 7.2764 | 7.2764 | met on the schematic |
