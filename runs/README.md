# Recorded runs

Results of runs that are too long for CI or that serve the design review, kept with the command that made them. The files in each folder are written by `signoff sim` (its `table.md` and `values.csv`), copied here unchanged.

| Folder | Command | What it shows |
|---|---|---|
| `pgramp/` | `make pgramp` | the pg bench on a 0.05 V/us ramp at slow_cold. Its thresholds carry the detector's delay, so they are not the sign-off figures, which come from the stepped supply. The row verdicts in `table.md` apply to the stepped bench only. |
| `ci-2026-12-23/` | `.ci/run` on a clean clone of commit 2956560 (`signoff run signoff/allur.toml`) | every row at every corner; the figures in the README's results table |
| `presets/` | `make presets` | vout 1 ps and 2 ns into a run at -8 dBm with the store preset to 1.08 V, under uic with `.ic` on the outer nodes (use_uic=1, as the steady bench started before) and from an operating point with the same nodes held (use_uic=0), at sf, slow_cold and fast_hot. Under uic the store reads 0.06 to 0.07 V after 1 ps. At tt the uic run stops at t = 0 with 'timestep too small', so tt is left out. |
| `crossings/` | `make crossings` (`benches/records.toml`) | each block's shortest bench once at ss 85 C, ff -40 C, sf, fs, ss -40 C with fast passives and ff 85 C with slow passives: idle, loop, pg and clamp (both ranges) in `blocks/`, start at -6 dBm in `start/`, steady at -8 dBm and 10 uA in `steady/`. `--corner` runs every row of a bench, so rows that the specification sets at tt are listed at these corners too, and `--at pin_dbm` puts the start and steady rows of other powers on the run at the named power. |
