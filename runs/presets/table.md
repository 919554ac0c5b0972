| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vout 1 ps into the run, store preset to 1.08 V, under uic (use_uic = 1) or from an operating point | at least 1.07 | 0.064227 | V | slow_cold use_uic=1 | 0.064227 | 1.08 | missed on the schematic |
| vout 2 ns into the run, store preset to 1.08 V, under uic (use_uic = 1) or from an operating point | at least 1.07 | 0.091888 | V | slow_cold use_uic=1 | 0.091888 | 1.0783 | missed on the schematic |
