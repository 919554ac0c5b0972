| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power-good rising threshold, both ranges | at least 0.8, at most 1.05 | 0.95771 | V | slow_cold ramp=1.0 range18=0 | 0.95771 | 0.95771 | met on the schematic |
| Power-good hysteresis, both ranges | at least 0.05 | 0.30021 | V | slow_cold ramp=1.0 range18=0 | 0.30021 | 0.30021 | met on the schematic |
| Power-good rising threshold, 40 mismatch samples at -40 and 85 C, untrimmed | at least 0.8, at most 1.05 | 0.97511 | V | slow_cold ramp=1.0 temp=-40 sample 15 | 0.92572 | 0.97511 | met on the schematic |
| Power-good hysteresis, 40 mismatch samples at -40 and 85 C, untrimmed | at least 0.05 | 0.23323 | V | slow_cold ramp=1.0 temp=-40 sample 16 | 0.23323 | 0.38132 | met on the schematic |
| Power-good stays high from the rising threshold up to 2.05 V, 1.8 V range | at least 0.9 | 0.99993 | of vout | slow_cold ramp=1.0 range18=1 | 0.99993 | 0.99993 | met on the schematic |
| Power-good stays high from the rising threshold up to 2.05 V, 1.8 V range, 40 mismatch samples at -40 and 85 C | at least 0.9 | 0.99989 | of vout | slow_cold ramp=1.0 range18=1 temp=85 sample 16 | 0.99989 | 0.99994 | met on the schematic |
