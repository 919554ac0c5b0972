| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output during a +10 dBm surge, empty store or a step from -8 dBm, 10 ns edge or 1 us ramp, both ranges | at most 3.3 | 1.6185 | V | fast_hot from_dbm=-99.0 range18=1.0 tedge=1e-08 | 1.6185 | 1.6185 | met on the schematic |
| Largest voltage across any two terminals of a thick-oxide device during a surge | at most 3.3 | 2.8262 | V | fast_hot from_dbm=-99.0 range18=1.0 tedge=1e-08 | 2.8262 | 2.8262 | met on the schematic |
| Largest \|VGS\| or \|VGD\| of a thin-oxide device during a surge | at most 1.65 | 2.1424 | V | fast_hot from_dbm=-99.0 range18=1.0 tedge=1e-08 | 2.1424 | 2.1424 | missed on the schematic |
| Largest \|VDS\| of a thin-oxide device during a surge | at most 2 | 2.3245 | V | fast_hot from_dbm=-99.0 range18=1.0 tedge=1e-08 | 2.3245 | 2.3245 | missed on the schematic |
| Store and chain presets 1 ns into the surge run from -8 dBm, largest error | at most 20 | 2.7633 | mV | fast_hot from_dbm=-99.0 range18=1.0 tedge=1e-08 | 2.7633 | 2.7633 | met on the schematic |
