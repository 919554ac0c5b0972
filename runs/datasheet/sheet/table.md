| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output into the load, 10 uA | at least 0 | 9.1543e-05 | V | slow_cold iload=1e-05 pin_dbm=-12 | 9.1543e-05 | 1.2693 | met on the schematic (stretch) |
| Output before the load switch, 10 uA | at least 0 | 0.80989 | V | fast_hot iload=1e-05 pin_dbm=-12 | 0.80989 | 1.2728 | met on the schematic (stretch) |
| Efficiency, load power over available power, 10 uA | at least 0 | 1.9217e-06 | % | slow_cold iload=1e-05 pin_dbm=-12 | 1.9217e-06 | 13.671 | met on the schematic (stretch) |
| Drift of vload over the window, settled at 5 mV or less, 10 uA | at most 5 | 2.967 | mV | fast_hot iload=1e-05 pin_dbm=-6 | 0.018552 | 2.967 | met on the schematic (stretch) |
| End of the run, 10 us is the cap, 10 uA | at most 10 | 6 | us | slow_cold iload=1e-05 pin_dbm=-12 | 2.5 | 6 | met on the schematic (stretch) |
| Store and chain presets 1 ns into the run, largest error, 10 uA | at most 20 | 2.7608 | mV | fast_hot iload=1e-05 pin_dbm=10 | 1.103 | 2.7608 | met on the schematic (stretch) |
| Lowest vload from 20 ns to the end of the run, 10 uA: under half of vout, the switch opened during the run | at least -0.1 | -0.046251 | V | tt iload=1e-05 pin_dbm=-12 | -0.046251 | 1.0926 | met on the schematic (stretch) |
| Input resistance of the rf pin, parallel, 10 uA | at least 0 | 138.36 | ohm | slow_cold iload=1e-05 pin_dbm=10 | 138.36 | 13079 | met on the schematic (stretch) |
| Input capacitance of the rf pin, parallel, 10 uA | at least 0 | 0.45644 | pF | fast_hot iload=1e-05 pin_dbm=-12 | 0.45644 | 1.2513 | met on the schematic (stretch) |
| Output into the load, 20 uA | at least 0 | 0.97003 | V | slow_cold iload=2e-05 pin_dbm=-8 | 0.97003 | 1.2812 | met on the schematic (stretch) |
| Output before the load switch, 20 uA | at least 0 | 0.98221 | V | slow_cold iload=2e-05 pin_dbm=-8 | 0.98221 | 1.2881 | met on the schematic (stretch) |
| Efficiency, load power over available power, 20 uA | at least 0 | 0.31848 | % | tt iload=2e-05 pin_dbm=10 | 0.31848 | 15.834 | met on the schematic (stretch) |
| Drift of vload over the window, settled at 5 mV or less, 20 uA | at most 5 | 2.822 | mV | fast_hot iload=2e-05 pin_dbm=-8 | 0.143 | 2.822 | met on the schematic (stretch) |
| End of the run, 10 us is the cap, 20 uA | at most 10 | 4.5 | us | tt iload=2e-05 pin_dbm=-8 | 2.5 | 4.5 | met on the schematic (stretch) |
| Store and chain presets 1 ns into the run, largest error, 20 uA | at most 20 | 2.7608 | mV | fast_hot iload=2e-05 pin_dbm=10 | 2.095 | 2.7608 | met on the schematic (stretch) |
| Lowest vload from 20 ns to the end of the run, 20 uA: under half of vout, the switch opened during the run | at least -0.1 | 0.45983 | V | slow_cold iload=2e-05 pin_dbm=-8 | 0.45983 | 0.99199 | met on the schematic (stretch) |
| Input resistance of the rf pin, parallel, 20 uA | at least 0 | 140.97 | ohm | slow_cold iload=2e-05 pin_dbm=10 | 140.97 | 2394.9 | met on the schematic (stretch) |
| Input capacitance of the rf pin, parallel, 20 uA | at least 0 | 0.46518 | pF | fast_hot iload=2e-05 pin_dbm=-8 | 0.46518 | 1.1454 | met on the schematic (stretch) |
