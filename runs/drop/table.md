| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power-good held through a step from +10 to -8 dBm with 10 uA on the load, both ranges | at least 0.8 | 1.0395 | V | slow_cold range18=0 | 1.0395 | 1.4782 | met on the schematic |
| Lowest vout after a step from +10 to -8 dBm with 10 uA on the load: the highest falling threshold at the three corners (0.855 V) plus 30 mV | at least 0.885 | 1.0371 | V | slow_cold range18=0 | 1.0371 | 1.4781 | met on the schematic |
| Fall of vout over the last 0.4 us after a step from +10 to -8 dBm, both ranges: its minimum lies inside the run | at most 5 | 4.425 | mV | tt range18=1 | 0 | 4.425 | met on the schematic |
| Drift of vout over the last 0.4 us at +10 dBm before the step, 1.2 V range: the step starts from a clamped store. In the 1.8 V range vout is still settling from its start-up overshoot, above its level, and the minimum after the step is the rectifier's own -8 dBm output, 0.5 V above the threshold; the drift is printed there | at most 5 | 3.176 | mV | slow_cold range18=0 | 0.815 | 3.176 | met on the schematic |
| Store and chain presets 1 ns into the drop run, largest error | at most 20 | 1.997 | mV | fast_hot range18=1 | 1.2915 | 1.997 | met on the schematic |
