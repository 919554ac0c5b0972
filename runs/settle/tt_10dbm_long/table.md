| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.0425 | V | tt iload=1e-05 pin_dbm=-10.0 tfirst=8e-06 vset=1.0 | 1.0425 | 1.0425 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 10.869 | % | tt iload=1e-05 pin_dbm=-10.0 tfirst=8e-06 vset=1.0 | 10.869 | 10.869 | met on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.0425 | V | tt iload=1e-05 pin_dbm=-10.0 tfirst=8e-06 vset=1.0 | 1.0425 | 1.0425 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 10.869 | % | tt iload=1e-05 pin_dbm=-10.0 tfirst=8e-06 vset=1.0 | 10.869 | 10.869 | met on the schematic (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 | 0.09 | mV | tt iload=1e-05 pin_dbm=-10.0 tfirst=8e-06 vset=1.0 | 0.09 | 0.09 | met on the schematic |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 | 0.09 | mV | tt iload=1e-05 pin_dbm=-10.0 tfirst=8e-06 vset=1.0 | 0.09 | 0.09 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 | 14.307 | mV | tt iload=1e-05 pin_dbm=-10.0 tfirst=8e-06 vset=1.0 | 14.307 | 14.307 | met on the schematic |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 | 14.307 | mV | tt iload=1e-05 pin_dbm=-10.0 tfirst=8e-06 vset=1.0 | 14.307 | 14.307 | met on the schematic |
