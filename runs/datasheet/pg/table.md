| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power-good rising threshold, both ranges | at least 0.8, at most 1.05 | 0.93499 | V | slow_cold range18=0 | 0.92999 | 0.93499 | met on the schematic |
| Power-good hysteresis, both ranges | at least 0.05 | 0.079999 | V | ss_cold_fast_passives range18=0 | 0.079999 | 0.089999 | met on the schematic |
| Power-good stays high from the rising threshold up to 2.05 V, 1.8 V range | at least 0.9 | 0.99922 | of vout | slow_cold range18=1 | 0.99922 | 0.99976 | met on the schematic |
