| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power-good after power applied at -6 dBm, empty 10 pF store, load switch open (extracted rectifier) | at most 1 |  | us |  |  |  | not measured |
| Whole circuit from an empty 10 pF store at -8 dBm: power-good | at most 2 |  | us |  |  |  | not measured |
| Whole circuit from an empty 10 pF store at -8 dBm: output held into 10 uA after power-good | at least 1 |  | V |  |  |  | not measured |
| Whole circuit from an empty 10 pF store at -6 dBm: output held into 10 uA after power-good, every corner | at least 1 |  | V |  |  |  | not measured |
| Drift of vload over the start-up hold window at -8 dBm | at most 5 |  | mV |  |  |  | not measured |
| Drift of vload over the start-up hold window at -6 dBm | at most 5 |  | mV |  |  |  | not measured |
| Peak vout during start-up from an empty store at -8 dBm, 1.2 V range | at most 1.45 |  | V |  |  |  | not measured |
| Peak vout during start-up from an empty store at -6 dBm, 1.2 V range | at most 1.45 |  | V |  |  |  | not measured |
