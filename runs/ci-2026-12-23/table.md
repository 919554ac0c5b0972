| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 | 1.1615 | V | fast_hot iload=1e-05 pin_dbm=-8 | 1.1615 | 1.3635 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 | 13.723 | % | tt iload=2e-05 pin_dbm=-6 | 13.723 | 13.723 | met on the schematic |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 | 1.3128 | V | tt iload=2e-05 pin_dbm=-6 | 1.3128 | 1.3128 | met on the schematic |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 | 10.251 | % | fast_hot iload=2e-05 pin_dbm=-6 | 10.251 | 13.723 | met on the schematic (stretch) |
| Sensitivity: lowest available power holding 1.0 V into 10 uA (stretch) | at most -12 | -10.135 | dBm | tt | -10.135 | -10.135 | missed on the schematic (stretch) |
| Clamped output at +10 dBm, no load, 1.2 V range | at most 1.45 | 1.3084 | V | fast_hot pin_dbm=10 range18=0 | 1.2939 | 1.3084 | met on the schematic |
| Clamped output at +10 dBm, no load, 1.8 V range | at most 2.05 | 1.8398 | V | fast_hot pin_dbm=10 range18=1 | 1.824 | 1.8398 | met on the schematic |
| Shunt current at 1.10 V output, 1.2 V range | at most 0.5 | 0.02755 | uA | fast_hot range18=0 vout_dc=1.1 | -0.0052801 | 0.02755 | met on the schematic |
| Clamp loop phase margin at 1 uA shunt current, both ranges | at least 45 | 75.666 | deg | fast_hot ishunt=1e-06 range18=0 | 75.666 | 80.93 | met on the schematic |
| Clamp loop phase margin at 5 mA shunt current, both ranges | at least 45 | 88.867 | deg | fast_hot ishunt=0.005 range18=0 | 88.867 | 91.582 | met on the schematic |
| Power-good rising threshold, both ranges | at least 0.8, at most 1.05 | 0.93499 | V | slow_cold range18=0 | 0.93499 | 0.93499 | met on the schematic |
| Power-good hysteresis, both ranges | at least 0.05 | 0.079999 | V | slow_cold range18=0 | 0.079999 | 0.089998 | met on the schematic |
| Power-good rising threshold, 40 mismatch samples at -40 and 85 C, untrimmed | at least 0.8, at most 1.05 | 0.95499 | V | tt temp=-40 sample 15 | 0.90499 | 0.95499 | met on the schematic |
| Power-good hysteresis, 40 mismatch samples at -40 and 85 C, untrimmed | at least 0.05 | 0.079999 | V | tt temp=-40 sample 14 | 0.079999 | 0.094998 | met on the schematic |
| Power-good after power applied at -6 dBm, empty 10 pF store, load switch open (extracted rectifier) | at most 1 | 0.77121 | us | slow_cold pin_dbm=-6 | 0.65887 | 0.77121 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: power-good | at most 2 | 0.9762 | us | tt pin_dbm=-8 | 0.9762 | 0.9762 | met on the schematic |
| Whole circuit from an empty 10 pF store at -8 dBm: output held into 10 uA after power-good | at least 1 | 1.2764 | V | tt pin_dbm=-8 | 1.2764 | 1.2764 | met on the schematic |
| Whole circuit from an empty 10 pF store at -6 dBm: output held into 10 uA after power-good, every corner | at least 1 | 1.1031 | V | fast_hot pin_dbm=-6 | 1.1031 | 1.5355 | met on the schematic |
| Quiescent current of clamp, detector, divider and open load switch at 1.0 V output, 1.2 V range | at most 2 | 0.86125 | uA | tt range18=0 vout_dc=1.0 | 0.86125 | 0.86125 | met on the schematic |
| Model output from -8 to 0 dBm at 10 uA against the transistors, largest difference | at most 50 |  | mV |  |  |  | not measured |
| Power-good stays high from the rising threshold up to 2.05 V, 1.8 V range | at least 0.9 | 0.99904 | of vout | slow_cold range18=1 | 0.99904 | 0.9997 | met on the schematic |
| Power-good stays high from the rising threshold up to 2.05 V, 1.8 V range, 40 mismatch samples at -40 and 85 C | at least 0.9 | 0.99921 | of vout | tt range18=1 temp=-40 sample 16 | 0.99921 | 0.99966 | met on the schematic |
| Peak output during a +10 dBm surge, empty store or a step from -8 dBm, 10 ns edge or 1 us ramp, both ranges | at most 3.3 | 3.8374 | V | slow_cold from_dbm=-8 range18=1 tedge=1e-08 | 1.375 | 3.8374 | missed on the schematic |
| Largest voltage across any two terminals of a thick-oxide device during a surge | at most 3.3 | 5.946 | V | slow_cold from_dbm=-8 range18=1 tedge=1e-08 | 3.1708 | 5.946 | missed on the schematic |
| Largest \|VGS\| or \|VGD\| of a thin-oxide device during a surge | at most 1.65 | 2.5865 | V | slow_cold from_dbm=-8 range18=1 tedge=1e-08 | 1.2848 | 2.5865 | missed on the schematic |
| Largest \|VDS\| of a thin-oxide device during a surge | at most 2 | 3.1686 | V | slow_cold from_dbm=-8 range18=1 tedge=1e-08 | 1.8314 | 3.1686 | missed on the schematic |
| Power-good held through a step from +10 to -8 dBm with 10 uA on the load, both ranges | at least 0.8 | 0.86872 | V | slow_cold range18=0 | 0.86872 | 1.3871 | met on the schematic |
