| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output during a +10 dBm surge, empty store or a step from -8 dBm, 10 ns edge or 1 us ramp, both ranges | at most 3.3 | 1.3919 | V | slow_cold from_dbm=-99.0 range18=0.0 tedge=1e-08 | 1.3919 | 1.3919 | met on the schematic |
| Largest voltage across any two terminals of a thick-oxide device during a surge | at most 3.3 | 2.7974 | V | slow_cold from_dbm=-99.0 range18=0.0 tedge=1e-08 | 2.7974 | 2.7974 | met on the schematic |
| Largest \|VGS\| or \|VGD\| of a thin-oxide device during a surge | at most 1.65 | 2.2666 | V | slow_cold from_dbm=-99.0 range18=0.0 tedge=1e-08 | 2.2666 | 2.2666 | missed on the schematic |
| Largest \|VDS\| of a thin-oxide device during a surge | at most 2 | 2.2873 | V | slow_cold from_dbm=-99.0 range18=0.0 tedge=1e-08 | 2.2873 | 2.2873 | missed on the schematic |
| Store and chain presets 1 ns into the surge run from -8 dBm, largest error | at most 20 | 2.2479 | mV | slow_cold from_dbm=-99.0 range18=0.0 tedge=1e-08 | 2.2479 | 2.2479 | met on the schematic |
