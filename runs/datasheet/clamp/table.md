| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clamped output at +10 dBm, no load, 1.2 V range | at most 1.45 | 1.2728 | V | tt pin_dbm=10.0 range18=0 | 1.2714 | 1.2728 | met on the schematic |
| Clamped output at +10 dBm, no load, 1.8 V range | at most 2.05 | 1.8085 | V | tt pin_dbm=-4.0 range18=1 | 1.8024 | 1.8085 | met on the schematic |
| Drift of vout over the clamp window at +10 dBm, both ranges | at most 5 | 2.92 | mV | tt pin_dbm=-4.0 range18=1 | 1.322 | 2.92 | met on the schematic |
| Store and chain presets 1 ns into the clamp run, largest error | at most 20 | 1.4242 | mV | tt pin_dbm=10.0 range18=0 | 0.2847 | 1.4242 | met on the schematic |
| Largest voltage across any two terminals of a thick-oxide device, clamped at +10 dBm, both ranges | at most 3.3 | 3.0303 | V | tt pin_dbm=10.0 range18=1 | 2.3645 | 3.0303 | met on the schematic |
| Largest \|VGS\| or \|VGD\| of a thin-oxide device, clamped at +10 dBm, both ranges | at most 1.65 | 1.1415 | V | tt pin_dbm=3.0 range18=1 | 0.8121 | 1.1415 | met on the schematic |
| Largest \|VDS\| of a thin-oxide device, clamped at +10 dBm, both ranges | at most 2 | 1.4183 | V | tt pin_dbm=-4.0 range18=1 | 1.0771 | 1.4183 | met on the schematic |
| Largest replica current, clamped at +10 dBm, both ranges; the odd transistors, twice as wide, must reverse under 0.5 uA | at most 250 | 136.7 | nA | tt pin_dbm=10.0 range18=0 | 18.106 | 136.7 | met on the schematic |
| Current that the circuit returns into vref, clamped at +10 dBm, both ranges | at most 500 | 22.735 | nA | tt pin_dbm=-4.0 range18=1 | 0.41977 | 22.735 | met on the schematic |
