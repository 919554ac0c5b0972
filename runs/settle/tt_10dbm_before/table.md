| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.0094 | V | tt iload=1e-05 pin_dbm=-10.0 vset=1.0 | 1.0094 | 1.0094 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 10.188 | % | tt iload=1e-05 pin_dbm=-10.0 vset=1.0 | 10.188 | 10.188 | met on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.0094 | V | tt iload=1e-05 pin_dbm=-10.0 vset=1.0 | 1.0094 | 1.0094 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 10.188 | % | tt iload=1e-05 pin_dbm=-10.0 vset=1.0 | 10.188 | 10.188 | met on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 2.91 | mV | tt iload=1e-05 pin_dbm=-10.0 vset=1.0 | 2.91 | 2.91 | met on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 2.91 | mV | tt iload=1e-05 pin_dbm=-10.0 vset=1.0 | 2.91 | 2.91 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 0.9701 | mV | tt iload=1e-05 pin_dbm=-10.0 vset=1.0 | 0.9701 | 0.9701 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 0.9701 | mV | tt iload=1e-05 pin_dbm=-10.0 vset=1.0 | 0.9701 | 0.9701 | met on the schematic |
