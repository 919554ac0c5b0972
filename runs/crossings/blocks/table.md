| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clamped output at +10 dBm, no load, 1.2 V range | at most 1.45 | 1.2744 | V | ss_cold_fast_passives pin_dbm=10 range18=0 | 1.2699 | 1.2744 | met on the schematic |
| Clamped output at +10 dBm, no load, 1.8 V range | at most 2.05 | 1.8035 | V | fs pin_dbm=10 range18=1 | 1.8009 | 1.8035 | met on the schematic |
| Shunt current at 1.10 V output, 1.2 V range | at most 0.5 | 0.006634 | uA | ff_hot_slow_passives range18=0 vout_dc=1.1 | -1.2345e-06 | 0.006634 | met on the schematic |
| Clamp loop phase margin at 1 uA shunt current, both ranges | at least 45 | 72.396 | deg | ff_hot_slow_passives ishunt=1e-06 range18=0 | 72.396 | 89.835 | met on the schematic |
| Clamp loop phase margin at 5 mA shunt current, both ranges | at least 45 | 107.03 | deg | ss_hot ishunt=0.005 range18=0 | 107.03 | 123.25 | met on the schematic |
| Power-good rising threshold, both ranges | at least 0.8, at most 1.05 | 0.93499 | V | ff_cold range18=0 | 0.92999 | 0.93499 | met on the schematic |
| Power-good hysteresis, both ranges | at least 0.05 | 0.079999 | V | ss_cold_fast_passives range18=0 | 0.079999 | 0.089999 | met on the schematic |
| Quiescent current of clamp, detector, divider and open load switch at 1.0 V output, 1.2 V range | at most 2 | 1.134 | uA | ss_cold_fast_passives range18=0 vout_dc=1.0 | 1.0664 | 1.134 | met on the schematic |
| Power-good stays high from the rising threshold up to 2.05 V, 1.8 V range | at least 0.9 | 0.99908 | of vout | ss_cold_fast_passives range18=1 | 0.99908 | 0.99972 | met on the schematic |
| Drift of vout over the clamp window at +10 dBm, both ranges | at most 5 | 2.687 | mV | fs pin_dbm=10 range18=1 | 1.034 | 2.687 | met on the schematic |
| Store and chain presets 1 ns into the clamp run, largest error | at most 20 | 1.5664 | mV | ss_cold_fast_passives pin_dbm=10 range18=0 | 1.2987 | 1.5664 | met on the schematic |
| Largest voltage across any two terminals of a thick-oxide device, clamped at +10 dBm, both ranges | at most 3.3 | 3.147 | V | ss_cold_fast_passives pin_dbm=10 range18=1 | 2.3385 | 3.147 | met on the schematic |
| Largest \|VGS\| or \|VGD\| of a thin-oxide device, clamped at +10 dBm, both ranges | at most 1.65 | 1.1542 | V | ss_cold_fast_passives pin_dbm=10 range18=1 | 0.83973 | 1.1542 | met on the schematic |
| Largest \|VDS\| of a thin-oxide device, clamped at +10 dBm, both ranges | at most 2 | 1.4991 | V | ss_cold_fast_passives pin_dbm=10 range18=1 | 1.0708 | 1.4991 | met on the schematic |
| Largest replica current, clamped at +10 dBm, both ranges; the odd transistors, twice as wide, must reverse under 0.5 uA | at most 250 | 211.34 | nA | ss_hot pin_dbm=10 range18=0 | 7.548 | 211.34 | met on the schematic |
| Current that the circuit returns into vref, clamped at +10 dBm, both ranges | at most 500 | 18.718 | nA | ss_hot pin_dbm=10 range18=1 | 0.26201 | 18.718 | met on the schematic |
