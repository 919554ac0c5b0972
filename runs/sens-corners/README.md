# Sensitivity at slow_cold and fast_hot

`SENS_FIRST_DBM="-11,-10.5,-10" SENS_BIAS_PRESET=0 signoff sim signoff/allur.toml sens --corner slow_cold,fast_hot -j 2` on the working tree after commit 9948c74 (20u chain, b1 fed from c1 through 300 kohm, match 59.14 nH and 52.2 fF). Each point is the sensitivity search's steady run (store preset at 1.0 V, the main chain at its quarters, 10 uA), with the bias and top nodes started from their DC state, since the bias presets of `benches/steady.sp` hold only at tt. A point holds when vload is at least 1.0 V and moved at most 5 mV over its last 0.4 us. `slow_cold.log` and `fast_hot.log` are what the search printed.

| Corner | Sensitivity (dBm) | Bracket (dBm, vload) | Points settled at (us) |
|---|---|---|---|
| tt (CI search, bias preset) | -11.25 | -11.5, 0.9743 V | 2.5 |
| fast_hot | -10.25 (1.0307 V, 2.10 mV drift) | -10.5, 0.9959 V | 4 to 4.5 |
| slow_cold | -9.25 (1.0309 V, 0.66 mV drift) | -9.5, 0.9822 V | 3 to 4.5 |

Every point's store and chain presets were within 1.1 mV 1 ns into the run. The points stopped at the bench's first settling check that saw under 3 mV over 0.4 us, and the runs from the bias nodes' DC state still rise slowly there (see `sens_from_empty` in `signoff/pending`), so the corner figures lean pessimistic.
