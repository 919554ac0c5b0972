| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clamped output at +10 dBm, no load, 1.2 V range | at most 1.45 | 1.2726 | V | tt pin_dbm=10.0 range18=0 | 1.2714 | 1.2726 | met on the schematic |
| Clamped output at +10 dBm, no load, 1.8 V range | at most 2.05 | 1.8051 | V | tt pin_dbm=-4.0 range18=1 | 1.8039 | 1.8051 | met on the schematic |
| Drift of vout over the clamp window at +10 dBm, both ranges | at most 5 | 2.858 | mV | tt pin_dbm=10.0 range18=1 | 1.449 | 2.858 | met on the schematic |
| Store and chain presets 1 ns into the clamp run, largest error | at most 20 | 2.4866 | mV | tt pin_dbm=10.0 range18=0 | 0.4994 | 2.4866 | met on the schematic |
| Largest voltage across any two terminals of a thick-oxide device, clamped at +10 dBm, both ranges | at most 3.3 | 2.9656 | V | tt pin_dbm=10.0 range18=1 | 2.3131 | 2.9656 | met on the schematic |
| Largest \|VGS\| or \|VGD\| of a thin-oxide device, clamped at +10 dBm, both ranges | at most 1.65 | 1.1416 | V | tt pin_dbm=-4.0 range18=1 | 0.78602 | 1.1416 | met on the schematic |
| Largest \|VDS\| of a thin-oxide device, clamped at +10 dBm, both ranges | at most 2 | 1.4184 | V | tt pin_dbm=-4.0 range18=1 | 1.0331 | 1.4184 | met on the schematic |
| Largest replica current, clamped at +10 dBm, both ranges; the odd transistors, twice as wide, must reverse under 0.5 uA | at most 250 | 71.579 | nA | tt pin_dbm=-4.0 range18=1 | 31.499 | 71.579 | met on the schematic |
| Current that the circuit returns into vref, clamped at +10 dBm, both ranges | at most 500 | 17.131 | nA | tt pin_dbm=-4.0 range18=1 | 0.2865 | 17.131 | met on the schematic |
