# Recorded runs

Results of runs that are too long for CI or that serve the design review, kept with the command that made them. The files in each folder are written by `signoff sim` (its `table.md` and `values.csv`), copied here unchanged.

| Folder | Command | What it shows |
|---|---|---|
| `pgramp/` | `make pgramp` | the pg bench on a 0.05 V/us ramp at slow_cold. Its thresholds carry the detector's delay, so they are not the sign-off figures, which come from the stepped supply. The row verdicts in `table.md` apply to the stepped bench only. |
| `ci-2026-12-23/` | `.ci/run` on a clean clone of commit 2956560 (`signoff run signoff/allur.toml`) | every row at every corner; the figures in the README's results table |
