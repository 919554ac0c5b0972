| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.1229 | V | slow_cold iload=1e-05 pin_dbm=-8.0 | 1.1229 | 1.1229 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 7.9564 | % | slow_cold iload=1e-05 pin_dbm=-8.0 | 7.9564 | 7.9564 | missed on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.1229 | V | slow_cold iload=1e-05 pin_dbm=-8.0 | 1.1229 | 1.1229 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 7.9564 | % | slow_cold iload=1e-05 pin_dbm=-8.0 | 7.9564 | 7.9564 | missed on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 3.335 | mV | slow_cold iload=1e-05 pin_dbm=-8.0 | 3.335 | 3.335 | met on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 3.335 | mV | slow_cold iload=1e-05 pin_dbm=-8.0 | 3.335 | 3.335 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 1.104 | mV | slow_cold iload=1e-05 pin_dbm=-8.0 | 1.104 | 1.104 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 1.104 | mV | slow_cold iload=1e-05 pin_dbm=-8.0 | 1.104 | 1.104 | met on the schematic |
| Largest reverse current of an odd rectifying transistor at its steady gate and drain voltages with 1 V across, -8 dBm, 10 uA | at most 0.5 | 0.15272 | uA | slow_cold iload=1e-05 pin_dbm=-8.0 | 0.15272 | 0.15272 | met on the schematic |
| Largest reverse current of an odd rectifying transistor at its steady gate and drain voltages with 1 V across, -6 dBm, 20 uA | at most 0.5 | 0.15272 | uA | slow_cold iload=1e-05 pin_dbm=-8.0 | 0.15272 | 0.15272 | met on the schematic |
