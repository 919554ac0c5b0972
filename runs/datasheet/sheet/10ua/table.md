| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output into the load, 10 uA | at least 0 | 0.81564 | V | tt iload=1e-05 pin_dbm=-12.0 | 0.81564 | 1.2691 | met on the schematic (stretch) |
| Output before the load switch, 10 uA | at least 0 | 0.82233 | V | tt iload=1e-05 pin_dbm=-12.0 | 0.82233 | 1.2723 | met on the schematic (stretch) |
| Efficiency, load power over available power, 10 uA | at least 0 | 0.16024 | % | tt iload=1e-05 pin_dbm=10.0 | 0.16024 | 13.671 | met on the schematic (stretch) |
| Drift of vload over the window, settled at 5 mV or less, 10 uA | at most 5 | 2.912 | mV | tt iload=1e-05 pin_dbm=-10.0 | 1.171 | 2.912 | met on the schematic (stretch) |
| End of the run, 10 us is the cap, 10 uA | at most 10 | 5.5 | us | tt iload=1e-05 pin_dbm=-12.0 | 2.5 | 5.5 | met on the schematic (stretch) |
| Store and chain presets 1 ns into the run, largest error, 10 uA | at most 20 | 2.4855 | mV | tt iload=1e-05 pin_dbm=10.0 | 1.222 | 2.4855 | met on the schematic (stretch) |
| Input resistance of the rf pin, parallel, 10 uA | at least 0 | 150.63 | ohm | tt iload=1e-05 pin_dbm=10.0 | 150.63 | 3685.3 | met on the schematic (stretch) |
| Input capacitance of the rf pin, parallel, 10 uA | at least 0 | 0.46616 | pF | tt iload=1e-05 pin_dbm=-12.0 | 0.46616 | 1.1664 | met on the schematic (stretch) |
| Output into the load, 20 uA | at least 0 | 0.81564 | V | tt iload=1e-05 pin_dbm=-12.0 | 0.81564 | 1.2691 | met on the schematic (stretch) |
| Output before the load switch, 20 uA | at least 0 | 0.82233 | V | tt iload=1e-05 pin_dbm=-12.0 | 0.82233 | 1.2723 | met on the schematic (stretch) |
| Efficiency, load power over available power, 20 uA | at least 0 | 0.16024 | % | tt iload=1e-05 pin_dbm=10.0 | 0.16024 | 13.671 | met on the schematic (stretch) |
| Drift of vload over the window, settled at 5 mV or less, 20 uA | at most 5 | 2.912 | mV | tt iload=1e-05 pin_dbm=-10.0 | 1.171 | 2.912 | met on the schematic (stretch) |
| End of the run, 10 us is the cap, 20 uA | at most 10 | 5.5 | us | tt iload=1e-05 pin_dbm=-12.0 | 2.5 | 5.5 | met on the schematic (stretch) |
| Store and chain presets 1 ns into the run, largest error, 20 uA | at most 20 | 2.4855 | mV | tt iload=1e-05 pin_dbm=10.0 | 1.222 | 2.4855 | met on the schematic (stretch) |
| Input resistance of the rf pin, parallel, 20 uA | at least 0 | 150.63 | ohm | tt iload=1e-05 pin_dbm=10.0 | 150.63 | 3685.3 | met on the schematic (stretch) |
| Input capacitance of the rf pin, parallel, 20 uA | at least 0 | 0.46616 | pF | tt iload=1e-05 pin_dbm=-12.0 | 0.46616 | 1.1664 | met on the schematic (stretch) |
