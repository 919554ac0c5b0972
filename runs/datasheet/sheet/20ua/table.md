| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output into the load, 10 uA | at least 0 | 0.99913 | V | tt iload=2e-05 pin_dbm=-8.0 | 0.99913 | 1.2647 | met on the schematic (stretch) |
| Output before the load switch, 10 uA | at least 0 | 1.0076 | V | tt iload=2e-05 pin_dbm=-8.0 | 1.0076 | 1.2711 | met on the schematic (stretch) |
| Efficiency, load power over available power, 10 uA | at least 0 | 1.268 | % | tt iload=2e-05 pin_dbm=4.0 | 1.268 | 12.735 | met on the schematic (stretch) |
| Drift of vload over the window, settled at 5 mV or less, 10 uA | at most 5 | 2.941 | mV | tt iload=2e-05 pin_dbm=-6.0 | 0.521 | 2.941 | met on the schematic (stretch) |
| End of the run, 10 us is the cap, 10 uA | at most 10 | 4 | us | tt iload=2e-05 pin_dbm=-6.0 | 2.5 | 4 | met on the schematic (stretch) |
| Store and chain presets 1 ns into the run, largest error, 10 uA | at most 20 | 2.334 | mV | tt iload=2e-05 pin_dbm=4.0 | 2.3 | 2.334 | met on the schematic (stretch) |
| Input resistance of the rf pin, parallel, 10 uA | at least 0 | 297.49 | ohm | tt iload=2e-05 pin_dbm=4.0 | 297.49 | 1844.6 | met on the schematic (stretch) |
| Input capacitance of the rf pin, parallel, 10 uA | at least 0 | 0.41228 | pF | tt iload=2e-05 pin_dbm=-8.0 | 0.41228 | 0.55171 | met on the schematic (stretch) |
| Output into the load, 20 uA | at least 0 | 0.99913 | V | tt iload=2e-05 pin_dbm=-8.0 | 0.99913 | 1.2647 | met on the schematic (stretch) |
| Output before the load switch, 20 uA | at least 0 | 1.0076 | V | tt iload=2e-05 pin_dbm=-8.0 | 1.0076 | 1.2711 | met on the schematic (stretch) |
| Efficiency, load power over available power, 20 uA | at least 0 | 1.268 | % | tt iload=2e-05 pin_dbm=4.0 | 1.268 | 12.735 | met on the schematic (stretch) |
| Drift of vload over the window, settled at 5 mV or less, 20 uA | at most 5 | 2.941 | mV | tt iload=2e-05 pin_dbm=-6.0 | 0.521 | 2.941 | met on the schematic (stretch) |
| End of the run, 10 us is the cap, 20 uA | at most 10 | 4 | us | tt iload=2e-05 pin_dbm=-6.0 | 2.5 | 4 | met on the schematic (stretch) |
| Store and chain presets 1 ns into the run, largest error, 20 uA | at most 20 | 2.334 | mV | tt iload=2e-05 pin_dbm=4.0 | 2.3 | 2.334 | met on the schematic (stretch) |
| Input resistance of the rf pin, parallel, 20 uA | at least 0 | 297.49 | ohm | tt iload=2e-05 pin_dbm=4.0 | 297.49 | 1844.6 | met on the schematic (stretch) |
| Input capacitance of the rf pin, parallel, 20 uA | at least 0 | 0.41228 | pF | tt iload=2e-05 pin_dbm=-8.0 | 0.41228 | 0.55171 | met on the schematic (stretch) |
