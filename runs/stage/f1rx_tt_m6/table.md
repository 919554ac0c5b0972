| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.2641 | V | tt iload=2e-05 pin_dbm=-6.0 | 1.2641 | 1.2641 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 12.723 | % | tt iload=2e-05 pin_dbm=-6.0 | 12.723 | 12.723 | met on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.2641 | V | tt iload=2e-05 pin_dbm=-6.0 | 1.2641 | 1.2641 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 12.723 | % | tt iload=2e-05 pin_dbm=-6.0 | 12.723 | 12.723 | met on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 1.408 | mV | tt iload=2e-05 pin_dbm=-6.0 | 1.408 | 1.408 | met on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 1.408 | mV | tt iload=2e-05 pin_dbm=-6.0 | 1.408 | 1.408 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 2.303 | mV | tt iload=2e-05 pin_dbm=-6.0 | 2.303 | 2.303 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 2.303 | mV | tt iload=2e-05 pin_dbm=-6.0 | 2.303 | 2.303 | met on the schematic |
| Largest reverse current of an odd rectifying transistor at its steady gate and drain voltages with 1 V across, -8 dBm, 10 uA | at most 0.5 | 0.39894 | uA | tt iload=2e-05 pin_dbm=-6.0 | 0.39894 | 0.39894 | met on the schematic |
| Largest reverse current of an odd rectifying transistor at its steady gate and drain voltages with 1 V across, -6 dBm, 20 uA | at most 0.5 | 0.39894 | uA | tt iload=2e-05 pin_dbm=-6.0 | 0.39894 | 0.39894 | met on the schematic |
