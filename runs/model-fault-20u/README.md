# Planted rectifier fault on the 20u chain

`faulted.log` is what the model bench printed (its command.log) under `signoff run signoff/allur.toml --only faults` at commit c104cd7, which applies `tests/faults/rect_gate.patch` to a copy and runs `make layout` first. `clean.log` is `signoff sim signoff/allur.toml model --corner tt` on the working tree that followed c104cd7, with b1 fed from c1 through 300 kohm instead of 1.2 Mohm (cells/allur_aux.sp); the patch does not touch that resistor.

| Figure | clean | faulted |
|---|---|---|
| model_sens_dbm (row model_sens, at most -10.75) | -11.50 | -9.75 |
| irect_8dbm_ua (row rect_current_8dbm, at least 12) | 22.512 | 18.099 |
| voc_8dbm_v | 1.5082 | 1.4040 |
| rout_8dbm_kohm | 11.471 | 8.506 |
| transistors at -10.75 dBm, 10 uA (V) | 1.0926 | 0.9027 |
| err_mv | 6.64 | 15.33 |

With the 20u chain and 300 fF gate capacitors the even gates lose less to the fault than the 10u chain did (runs/model-fault: 4.85 uA against 17.3 uA), and the fitted chain still delivers 18.1 uA into 1.25 V at -8 dBm, above rect_current_8dbm's 12 uA, so that row no longer catches it. The fault now has to fail model_sens, the model's own sensitivity found on the faulted fit, which moves by 1.75 dB.
