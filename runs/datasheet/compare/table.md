| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output into 10 uA, compensated chain | at least 0 | 0.49069 | V | tt iload=1e-05 pin_dbm=-14 plain=0 | 0.49069 | 1.5199 | met on the schematic (stretch) |
| Efficiency, load power over available power, compensated chain | at least 0 | 6.0481 | % | tt iload=1e-05 pin_dbm=-14 plain=0 | 6.0481 | 14.576 | met on the schematic (stretch) |
| Drift of vout over the window, settled at 5 mV or less, compensated chain | at most 5 | 2.9954 | mV | tt iload=1e-05 pin_dbm=-12 plain=0 | 1.37 | 2.9954 | met on the schematic (stretch) |
| End of the run, 10 us is the cap, compensated chain | at most 10 | 9.5 | us | tt iload=1e-05 pin_dbm=-14 plain=0 | 3.5 | 9.5 | met on the schematic (stretch) |
| Store and chain presets 1 ns into the run, largest error, compensated chain | at most 20 | 1.457 | mV | tt iload=1e-05 pin_dbm=-8 plain=0 | 1.453 | 1.457 | met on the schematic (stretch) |
| Input resistance of the rf pin, parallel, compensated chain | at least 0 | 2511.7 | ohm | tt iload=1e-05 pin_dbm=-8 plain=0 | 2511.7 | 6289 | met on the schematic (stretch) |
| Input capacitance of the rf pin, parallel, compensated chain | at least 0 | 0.22254 | pF | tt iload=1e-05 pin_dbm=-14 plain=0 | 0.22254 | 0.23167 | met on the schematic (stretch) |
| Output into 10 uA, plain chain | at least 0 | 0.47753 | V | tt iload=1e-05 pin_dbm=-12 plain=1 | 0.47753 | 2.5812 | met on the schematic (stretch) |
| Efficiency, load power over available power, plain chain | at least 0 | 3.6141 | % | tt iload=1e-05 pin_dbm=-12 plain=1 | 3.6141 | 16.735 | met on the schematic (stretch) |
| Drift of vout over the window, settled at 5 mV or less, plain chain | at most 5 | 2.8983 | mV | tt iload=1e-05 pin_dbm=-10 plain=1 | 1.75 | 2.8983 | met on the schematic (stretch) |
| End of the run, 10 us is the cap, plain chain | at most 10 | 5.5 | us | tt iload=1e-05 pin_dbm=-4 plain=1 | 3 | 5.5 | met on the schematic (stretch) |
| Store and chain presets 1 ns into the run, largest error, plain chain | at most 20 | 0.4163 | mV | tt iload=1e-05 pin_dbm=-4 plain=1 | 0.4063 | 0.4163 | met on the schematic (stretch) |
| Input resistance of the rf pin, parallel, plain chain | at least 0 | 4030.3 | ohm | tt iload=1e-05 pin_dbm=-4 plain=1 | 4030.3 | 11436 | met on the schematic (stretch) |
| Input capacitance of the rf pin, parallel, plain chain | at least 0 | 0.069093 | pF | tt iload=1e-05 pin_dbm=-4 plain=1 | 0.069093 | 0.073233 | met on the schematic (stretch) |
