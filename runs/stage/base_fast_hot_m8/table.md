| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.2278 | V | fast_hot iload=1e-05 pin_dbm=-8.0 | 1.2278 | 1.2278 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 9.5116 | % | fast_hot iload=1e-05 pin_dbm=-8.0 | 9.5116 | 9.5116 | met on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.2278 | V | fast_hot iload=1e-05 pin_dbm=-8.0 | 1.2278 | 1.2278 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 9.5116 | % | fast_hot iload=1e-05 pin_dbm=-8.0 | 9.5116 | 9.5116 | met on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 2.43 | mV | fast_hot iload=1e-05 pin_dbm=-8.0 | 2.43 | 2.43 | met on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 2.43 | mV | fast_hot iload=1e-05 pin_dbm=-8.0 | 2.43 | 2.43 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 1.38 | mV | fast_hot iload=1e-05 pin_dbm=-8.0 | 1.38 | 1.38 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 1.38 | mV | fast_hot iload=1e-05 pin_dbm=-8.0 | 1.38 | 1.38 | met on the schematic |
