| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output during a +10 dBm surge, empty store or a step from -8 dBm, 10 ns edge or 1 us ramp, both ranges | at most 3.3 | 1.9098 | V | slow_cold from_dbm=-8 range18=1 tedge=1e-06 | 1.2874 | 1.9098 | met on the schematic |
| Largest voltage across any two terminals of a thick-oxide device during a surge | at most 3.3 | 3.3075 | V | slow_cold from_dbm=-99 range18=1 tedge=1e-08 | 2.8467 | 3.3075 | missed on the schematic |
| Largest \|VGS\| or \|VGD\| of a thin-oxide device during a surge | at most 1.65 | 2.741 | V | slow_cold from_dbm=-99 range18=1 tedge=1e-08 | 1.1475 | 2.741 | missed on the schematic |
| Largest \|VDS\| of a thin-oxide device during a surge | at most 2 | 2.7225 | V | slow_cold from_dbm=-99 range18=1 tedge=1e-08 | 1.4867 | 2.7225 | missed on the schematic |
| Store and chain presets 1 ns into the surge run from -8 dBm, largest error | at most 20 | 0.1634 | mV | slow_cold from_dbm=-8 range18=0 tedge=1e-08 | 0.1634 | 0.1634 | met on the schematic |
