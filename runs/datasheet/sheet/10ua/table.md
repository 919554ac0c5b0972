| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output into the load, 10 uA | at least 0 | 0.00052745 | V | tt iload=1e-05 pin_dbm=-12.0 | 0.00052745 | 1.2685 | met on the schematic (stretch) |
| Output before the load switch, 10 uA | at least 0 | 0.75943 | V | tt iload=1e-05 pin_dbm=-12.0 | 0.75943 | 1.2717 | met on the schematic (stretch) |
| Efficiency, load power over available power, 10 uA | at least 0 | 1.0798e-05 | % | tt iload=1e-05 pin_dbm=-12.0 | 1.0798e-05 | 10.222 | met on the schematic (stretch) |
| Drift of vload over the window, settled at 5 mV or less, 10 uA | at most 5 | 2.839 | mV | tt iload=1e-05 pin_dbm=2.0 | 0.044 | 2.839 | met on the schematic (stretch) |
| End of the run, 10 us is the cap, 10 uA | at most 10 | 9.5 | us | tt iload=1e-05 pin_dbm=-10.0 | 2.5 | 9.5 | met on the schematic (stretch) |
| Store and chain presets 1 ns into the run, largest error, 10 uA | at most 20 | 1.4237 | mV | tt iload=1e-05 pin_dbm=10.0 | 1.219 | 1.4237 | met on the schematic (stretch) |
| Input resistance of the rf pin, parallel, 10 uA | at least 0 | 147.34 | ohm | tt iload=1e-05 pin_dbm=10.0 | 147.34 | 7989.2 | met on the schematic (stretch) |
| Input capacitance of the rf pin, parallel, 10 uA | at least 0 | 0.40231 | pF | tt iload=1e-05 pin_dbm=-12.0 | 0.40231 | 1.1632 | met on the schematic (stretch) |
| Output into the load, 20 uA | at least 0 | 0.00052745 | V | tt iload=1e-05 pin_dbm=-12.0 | 0.00052745 | 1.2685 | met on the schematic (stretch) |
| Output before the load switch, 20 uA | at least 0 | 0.75943 | V | tt iload=1e-05 pin_dbm=-12.0 | 0.75943 | 1.2717 | met on the schematic (stretch) |
| Efficiency, load power over available power, 20 uA | at least 0 | 1.0798e-05 | % | tt iload=1e-05 pin_dbm=-12.0 | 1.0798e-05 | 10.222 | met on the schematic (stretch) |
| Drift of vload over the window, settled at 5 mV or less, 20 uA | at most 5 | 2.839 | mV | tt iload=1e-05 pin_dbm=2.0 | 0.044 | 2.839 | met on the schematic (stretch) |
| End of the run, 10 us is the cap, 20 uA | at most 10 | 9.5 | us | tt iload=1e-05 pin_dbm=-10.0 | 2.5 | 9.5 | met on the schematic (stretch) |
| Store and chain presets 1 ns into the run, largest error, 20 uA | at most 20 | 1.4237 | mV | tt iload=1e-05 pin_dbm=10.0 | 1.219 | 1.4237 | met on the schematic (stretch) |
| Input resistance of the rf pin, parallel, 20 uA | at least 0 | 147.34 | ohm | tt iload=1e-05 pin_dbm=10.0 | 147.34 | 7989.2 | met on the schematic (stretch) |
| Input capacitance of the rf pin, parallel, 20 uA | at least 0 | 0.40231 | pF | tt iload=1e-05 pin_dbm=-12.0 | 0.40231 | 1.1632 | met on the schematic (stretch) |
