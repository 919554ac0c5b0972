# Start bench CPU time, side by side

`signoff sim signoff/allur.toml start -j 4` on a clone of commit 26358d2 (start under uic, no gate bleed) and on the tree of commit 87b4e21 (from the RF-off operating point, with the bleed), both started together on this machine, eight ngspice runs at once. The times are ngspice's `Total analysis time` from each run's log, and the values of both runs are in `values_old.csv` and `values_new.csv`.

| Run | 26358d2, under uic (s) | 87b4e21, from the RF-off operating point (s) |
|---|---|---|
| tt_pin_dbm_-8 | 286.094 (to 3 us) | 314.935 (to 3 us) |
| tt_pin_dbm_-6 | 342.014 (to 3.5 us) | 366.429 (to 3.5 us) |
| slow_cold_pin_dbm_-6 | 307.289 (to 3 us) | 614.098 (to 3.5 us) |
| fast_hot_pin_dbm_-6 | 293.812 (to 3 us) | 330.76 (to 3 us) |

The four runs took 20.5 minutes under uic and 27.1 minutes from the operating point. Most of the difference is the slow_cold run, which now settles at 3.5 us instead of 3 us and costs 175 s per simulated microsecond instead of 102 s.
