| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output during a +10 dBm surge, empty store or a step from -8 dBm, 10 ns edge or 1 us ramp, both ranges | at most 3.3 | 2.0055 | V | slow_cold from_dbm=-8.0 range18=1.0 tedge=1e-08 | 2.0055 | 2.0055 | met on the schematic |
| Largest voltage across any two terminals of a thick-oxide device during a surge | at most 3.3 | 3.3211 | V | slow_cold from_dbm=-8.0 range18=1.0 tedge=1e-08 | 3.3211 | 3.3211 | missed on the schematic |
| Largest \|VGS\| or \|VGD\| of a thin-oxide device during a surge | at most 1.65 | 1.6641 | V | slow_cold from_dbm=-8.0 range18=1.0 tedge=1e-08 | 1.6641 | 1.6641 | missed on the schematic |
| Largest \|VDS\| of a thin-oxide device during a surge | at most 2 | 1.907 | V | slow_cold from_dbm=-8.0 range18=1.0 tedge=1e-08 | 1.907 | 1.907 | met on the schematic |
| Store and chain presets 1 ns into the surge run from -8 dBm, largest error | at most 20 | 0.2851 | mV | slow_cold from_dbm=-8.0 range18=1.0 tedge=1e-08 | 0.2851 | 0.2851 | met on the schematic |
