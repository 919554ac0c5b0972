| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clamped output at +10 dBm, no load, 1.2 V range | at most 1.45 | 1.2784 | V | slow_cold pin_dbm=10.0 range18=0 | 1.2701 | 1.2784 | met on the schematic |
| Clamped output at +10 dBm, no load, 1.8 V range | at most 2.05 | 1.8199 | V | slow_cold pin_dbm=-4.0 range18=1 | 1.7924 | 1.8199 | met on the schematic |
| Drift of vout over the clamp window at +10 dBm, both ranges | at most 5 | 5.138 | mV | slow_cold pin_dbm=-4.0 range18=1 | 0.326 | 5.138 | missed on the schematic |
| Store and chain presets 1 ns into the clamp run, largest error | at most 20 | 2.762 | mV | fast_hot pin_dbm=10.0 range18=0 | 0.4502 | 2.762 | met on the schematic |
| Largest voltage across any two terminals of a thick-oxide device, clamped at +10 dBm, both ranges | at most 3.3 | 3.0533 | V | slow_cold pin_dbm=10.0 range18=1 | 2.2298 | 3.0533 | met on the schematic |
| Largest \|VGS\| or \|VGD\| of a thin-oxide device, clamped at +10 dBm, both ranges | at most 1.65 | 1.1545 | V | slow_cold pin_dbm=3.0 range18=1 | 0.78932 | 1.1545 | met on the schematic |
| Largest \|VDS\| of a thin-oxide device, clamped at +10 dBm, both ranges | at most 2 | 1.5016 | V | slow_cold pin_dbm=10.0 range18=1 | 1.094 | 1.5016 | met on the schematic |
| Largest replica current, clamped at +10 dBm, both ranges; the odd transistors, twice as wide, must reverse under 0.5 uA | at most 250 | 219.4 | nA | fast_hot pin_dbm=3.0 range18=1 | 10.731 | 219.4 | met on the schematic |
| Current that the circuit returns into vref, clamped at +10 dBm, both ranges | at most 500 | 59.398 | nA | fast_hot pin_dbm=-4.0 range18=1 | 0.30444 | 59.398 | met on the schematic |
