| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.1973 | V | fast_hot iload=2e-05 pin_dbm=-6.0 | 1.1973 | 1.1973 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 11.413 | % | fast_hot iload=2e-05 pin_dbm=-6.0 | 11.413 | 11.413 | met on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.1973 | V | fast_hot iload=2e-05 pin_dbm=-6.0 | 1.1973 | 1.1973 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 11.413 | % | fast_hot iload=2e-05 pin_dbm=-6.0 | 11.413 | 11.413 | met on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 1.176 | mV | fast_hot iload=2e-05 pin_dbm=-6.0 | 1.176 | 1.176 | met on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 1.176 | mV | fast_hot iload=2e-05 pin_dbm=-6.0 | 1.176 | 1.176 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 2.569 | mV | fast_hot iload=2e-05 pin_dbm=-6.0 | 2.569 | 2.569 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 2.569 | mV | fast_hot iload=2e-05 pin_dbm=-6.0 | 2.569 | 2.569 | met on the schematic |
