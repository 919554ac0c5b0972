| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power-good rising threshold, both ranges | at least 0.8, at most 1.05 | 0.93499 | V | tt range18=0 | 0.93499 | 0.93499 | met on the schematic |
| Power-good hysteresis, both ranges | at least 0.05 | 0.089998 | V | tt range18=0 | 0.089998 | 0.089998 | met on the schematic |
| Power-good rising threshold, 40 mismatch samples at -40 and 85 C, untrimmed | at least 0.8, at most 1.05 | 0.94999 | V | tt temp=-40 sample 29 | 0.91499 | 0.94999 | met on the schematic |
| Power-good hysteresis, 40 mismatch samples at -40 and 85 C, untrimmed | at least 0.05 | 0.079999 | V | tt temp=-40 sample 7 | 0.079999 | 0.094998 | met on the schematic |
| Power-good stays high from the rising threshold up to 2.05 V, 1.8 V range | at least 0.9 | 0.9996 | of vout | tt range18=1 | 0.9996 | 0.9996 | met on the schematic |
| Power-good stays high from the rising threshold up to 2.05 V, 1.8 V range, 40 mismatch samples at -40 and 85 C | at least 0.9 | 0.99926 | of vout | tt range18=1 temp=-40 sample 23 | 0.99926 | 0.99971 | met on the schematic |
