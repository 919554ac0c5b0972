| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.2614 | V | tt iload=1e-05 pin_dbm=-8.0 | 1.2614 | 1.2614 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 10.039 | % | tt iload=1e-05 pin_dbm=-8.0 | 10.039 | 10.039 | met on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.2614 | V | tt iload=1e-05 pin_dbm=-8.0 | 1.2614 | 1.2614 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 10.039 | % | tt iload=1e-05 pin_dbm=-8.0 | 10.039 | 10.039 | met on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 0.299 | mV | tt iload=1e-05 pin_dbm=-8.0 | 0.299 | 0.299 | met on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 0.299 | mV | tt iload=1e-05 pin_dbm=-8.0 | 0.299 | 0.299 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 26.195 | mV | tt iload=1e-05 pin_dbm=-8.0 | 26.195 | 26.195 | missed on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 26.195 | mV | tt iload=1e-05 pin_dbm=-8.0 | 26.195 | 26.195 | missed on the schematic |
