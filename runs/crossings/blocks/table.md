| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clamped output at +10 dBm, no load, 1.2 V range | at most 1.45 | 2.7481 | V | ss_cold_fast_passives pin_dbm=10 range18=0 | 2.0725 | 2.7481 | missed on the schematic |
| Clamped output at +10 dBm, no load, 1.8 V range | at most 2.05 | 3.1161 | V | ss_cold_fast_passives pin_dbm=10 range18=1 | 2.3749 | 3.1161 | missed on the schematic |
| Shunt current at 1.10 V output, 1.2 V range | at most 0.5 | 0.049272 | uA | ff_hot_slow_passives range18=0 vout_dc=1.1 | -0.0046634 | 0.049272 | met on the schematic |
| Clamp loop phase margin at 1 uA shunt current, both ranges | at least 45 | 74.958 | deg | ff_hot_slow_passives ishunt=1e-06 range18=0 | 74.958 | 80.843 | met on the schematic |
| Clamp loop phase margin at 5 mA shunt current, both ranges | at least 45 | 88.367 | deg | ss_cold_fast_passives ishunt=0.005 range18=0 | 88.367 | 90.639 | met on the schematic |
| Power-good rising threshold, both ranges | at least 0.8, at most 1.05 | 0.93499 | V | ff_cold range18=0 | 0.92999 | 0.93499 | met on the schematic |
| Power-good hysteresis, both ranges | at least 0.05 | 0.079999 | V | ss_cold_fast_passives range18=0 | 0.079999 | 0.089999 | met on the schematic |
| Quiescent current of clamp, detector, divider and open load switch at 1.0 V output, 1.2 V range | at most 2 | 0.93015 | uA | ss_hot range18=0 vout_dc=1.0 | 0.79244 | 0.93015 | met on the schematic |
| Power-good stays high from the rising threshold up to 2.05 V, 1.8 V range | at least 0.9 | 0.99908 | of vout | ss_cold_fast_passives range18=1 | 0.99908 | 0.99972 | met on the schematic |
| Drift of vout over the clamp window at +10 dBm, both ranges | at most 5 | 17.012 | mV | ff_hot_slow_passives pin_dbm=10 range18=1 | 1.427 | 17.012 | missed on the schematic |
| Store and chain presets 1 ns into the clamp run, largest error | at most 20 | 1.3023 | mV | ss_cold_fast_passives pin_dbm=10 range18=0 | 1.1106 | 1.3023 | met on the schematic |
| Largest voltage across any two terminals of a thick-oxide device, clamped at +10 dBm, both ranges | at most 3.3 | 5.1865 | V | ss_cold_fast_passives pin_dbm=10 range18=1 | 3.9543 | 5.1865 | missed on the schematic |
| Largest \|VGS\| or \|VGD\| of a thin-oxide device, clamped at +10 dBm, both ranges | at most 1.65 | 2.0714 | V | ss_cold_fast_passives pin_dbm=10 range18=1 | 1.4598 | 2.0714 | missed on the schematic |
| Largest \|VDS\| of a thin-oxide device, clamped at +10 dBm, both ranges | at most 2 | 2.6974 | V | ss_cold_fast_passives pin_dbm=10 range18=1 | 1.9029 | 2.6974 | missed on the schematic |
| Largest replica current, clamped at +10 dBm, both ranges; the odd transistors, twice as wide, must reverse under 0.5 uA | at most 250 | 958.48 | nA | ss_hot pin_dbm=10 range18=0 | 277.21 | 958.48 | missed on the schematic |
