| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output into the load, 10 uA | at least 0 | 1.1202 | V | tt iload=2e-05 pin_dbm=-8.0 | 1.1202 | 1.2635 | met on the schematic (stretch) |
| Output before the load switch, 10 uA | at least 0 | 1.1274 | V | tt iload=2e-05 pin_dbm=-8.0 | 1.1274 | 1.2699 | met on the schematic (stretch) |
| Efficiency, load power over available power, 10 uA | at least 0 | 1.2684 | % | tt iload=2e-05 pin_dbm=4.0 | 1.2684 | 15.834 | met on the schematic (stretch) |
| Drift of vload over the window, settled at 5 mV or less, 10 uA | at most 5 | 2.663 | mV | tt iload=2e-05 pin_dbm=-8.0 | 0.252 | 2.663 | met on the schematic (stretch) |
| End of the run, 10 us is the cap, 10 uA | at most 10 | 4.5 | us | tt iload=2e-05 pin_dbm=-8.0 | 3 | 4.5 | met on the schematic (stretch) |
| Store and chain presets 1 ns into the run, largest error, 10 uA | at most 20 | 2.359 | mV | tt iload=2e-05 pin_dbm=4.0 | 2.305 | 2.359 | met on the schematic (stretch) |
| Input resistance of the rf pin, parallel, 10 uA | at least 0 | 303.98 | ohm | tt iload=2e-05 pin_dbm=4.0 | 303.98 | 1772.2 | met on the schematic (stretch) |
| Input capacitance of the rf pin, parallel, 10 uA | at least 0 | 0.47555 | pF | tt iload=2e-05 pin_dbm=-8.0 | 0.47555 | 0.61008 | met on the schematic (stretch) |
| Output into the load, 20 uA | at least 0 | 1.1202 | V | tt iload=2e-05 pin_dbm=-8.0 | 1.1202 | 1.2635 | met on the schematic (stretch) |
| Output before the load switch, 20 uA | at least 0 | 1.1274 | V | tt iload=2e-05 pin_dbm=-8.0 | 1.1274 | 1.2699 | met on the schematic (stretch) |
| Efficiency, load power over available power, 20 uA | at least 0 | 1.2684 | % | tt iload=2e-05 pin_dbm=4.0 | 1.2684 | 15.834 | met on the schematic (stretch) |
| Drift of vload over the window, settled at 5 mV or less, 20 uA | at most 5 | 2.663 | mV | tt iload=2e-05 pin_dbm=-8.0 | 0.252 | 2.663 | met on the schematic (stretch) |
| End of the run, 10 us is the cap, 20 uA | at most 10 | 4.5 | us | tt iload=2e-05 pin_dbm=-8.0 | 3 | 4.5 | met on the schematic (stretch) |
| Store and chain presets 1 ns into the run, largest error, 20 uA | at most 20 | 2.359 | mV | tt iload=2e-05 pin_dbm=4.0 | 2.305 | 2.359 | met on the schematic (stretch) |
| Input resistance of the rf pin, parallel, 20 uA | at least 0 | 303.98 | ohm | tt iload=2e-05 pin_dbm=4.0 | 303.98 | 1772.2 | met on the schematic (stretch) |
| Input capacitance of the rf pin, parallel, 20 uA | at least 0 | 0.47555 | pF | tt iload=2e-05 pin_dbm=-8.0 | 0.47555 | 0.61008 | met on the schematic (stretch) |
