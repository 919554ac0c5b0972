| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.2233 | V | fast_hot iload=1e-05 pin_dbm=-8.0 | 1.2233 | 1.2233 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 9.4415 | % | fast_hot iload=1e-05 pin_dbm=-8.0 | 9.4415 | 9.4415 | met on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.2233 | V | fast_hot iload=1e-05 pin_dbm=-8.0 | 1.2233 | 1.2233 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 9.4415 | % | fast_hot iload=1e-05 pin_dbm=-8.0 | 9.4415 | 9.4415 | met on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 2.366 | mV | fast_hot iload=1e-05 pin_dbm=-8.0 | 2.366 | 2.366 | met on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 2.366 | mV | fast_hot iload=1e-05 pin_dbm=-8.0 | 2.366 | 2.366 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 1.38 | mV | fast_hot iload=1e-05 pin_dbm=-8.0 | 1.38 | 1.38 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 1.38 | mV | fast_hot iload=1e-05 pin_dbm=-8.0 | 1.38 | 1.38 | met on the schematic |
| Largest reverse current of an odd rectifying transistor at its steady gate and drain voltages with 1 V across, -8 dBm, 10 uA | at most 0.5 | 0.36307 | uA | fast_hot iload=1e-05 pin_dbm=-8.0 | 0.36307 | 0.36307 | met on the schematic |
| Largest reverse current of an odd rectifying transistor at its steady gate and drain voltages with 1 V across, -6 dBm, 20 uA | at most 0.5 | 0.36307 | uA | fast_hot iload=1e-05 pin_dbm=-8.0 | 0.36307 | 0.36307 | met on the schematic |
