| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at -8 dBm available into 10 uA (extracted rectifier) | at least 1 |  | V |  |  |  | not measured |
| Efficiency at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 8 |  | % |  |  |  | not measured |
| Output at -6 dBm available into 20 uA, 1.2 V range (extracted rectifier) | at least 1 |  | V |  |  |  | not measured |
| Efficiency at -6 dBm available into 20 uA at every corner (stretch) | at least 8 |  | % |  |  |  | not measured (stretch) |
| Drift of vload over the steady window at -8 dBm, 10 uA | at most 5 |  | mV |  |  |  | not measured |
| Drift of vload over the steady window at -6 dBm, 20 uA | at most 5 |  | mV |  |  |  | not measured |
| Store and chain presets 1 ns into the steady run at -8 dBm, largest error | at most 20 |  | mV |  |  |  | not measured |
| Store and chain presets 1 ns into the steady run at -6 dBm, largest error | at most 20 |  | mV |  |  |  | not measured |
