# Recorded runs

Results of runs that are too long for CI or that serve the design review, kept with the command that made them. The files in each folder are written by `signoff sim` (its `table.md` and `values.csv`), copied here unchanged.

| Folder | Command | What it shows |
|---|---|---|
| `pgramp/` | `make pgramp` | the pg bench on a 0.05 V/us ramp at slow_cold. Its thresholds carry the detector's delay, so they are not the sign-off figures, which come from the stepped supply. The row verdicts in `table.md` apply to the stepped bench only. |
| `ci-2026-12-23/` | `.ci/run` on a clean clone of commit 2956560 (`signoff run signoff/allur.toml`) | every row at every corner; the figures in the README's results table |
| `ci-28af42b/` | `.ci/run` on a clean clone of commit 28af42b with an empty HOME (`signoff run signoff/allur.toml`) | every row at every corner with the model bench and both planted circuit faults; the figures in the README's results table and the datasheet. The CI run of a51db65 gave every figure the same |
| `ci-87b4e21/` | `.ci/run` on a clean clone of commit 87b4e21 with an empty HOME (`signoff run` on both configurations) | every row at every corner with the clamp's gate bleed and the start bench from the RF-off operating point: only the three surge device rows open in allur, and SIGNOFF PASS in allur_rect (`allur_rect/`). The figures in the README's results table and the datasheet |
| `ci-0ac34b8/` | `.ci/run` on a clean clone of commit 0ac34b8 with an empty HOME (`signoff run` on both configurations); the run of 2b1f48f gave the same figures in both configurations | allur's table and values equal those of `ci-5849e2b/` in every figure, so only the table of `signoff/allur_rect.toml` is kept: SIGNOFF PASS, rect_out 1.423 V at fast_hot behind the rectifier bench's own match |
| `ci-5849e2b/` | `.ci/run` on a clean clone of commit 5849e2b with an empty HOME (`signoff run signoff/allur.toml`) | every row at every corner on the 20u chain and the match at the sensitivity point: only the three surge device rows open. In the same run allur_rect ended in SIGNOFF FAIL (rect_out 0.890 V at fast_hot, rect_settled 5.6 mV at slow_cold), its bench detuned behind the product's match; fixed in b2656f2 (`match/README.md`) |
| `ci-0db38b2/` | `.ci/run` on a clean clone of commit 0db38b2 with an empty HOME (`signoff run signoff/allur.toml`) | every row at every corner with the clamp's shunt copy closing the limiter; the figures in the README's results table |
| `ci-f420b3e/` | `.ci/run` on a clean clone of commit f420b3e with an empty HOME (`signoff run signoff/allur.toml`) | every row at every corner after the clamp's boost dead zone and the benches that run until settled |
| `start-op/` | `signoff sim` on the start bench at -6 dBm, one folder per corner (`start-op/README.md`) | the start-up from the operating point with the RF off and vref and ibias on: pg_time 1.091 us at slow_cold and 1.005 us at tt and -40 C before the clamp's gate bleed, and no power-good at all at fs and -40 C; with the bleed 0.780, 0.650 and 0.625 us |
| `presets/` | `make presets` | vout 1 ps and 2 ns into a run at -8 dBm with the store preset to 1.08 V, under uic with `.ic` on the outer nodes (use_uic=1, as the steady bench started before) and from an operating point with the same nodes held (use_uic=0), at sf, slow_cold and fast_hot. Under uic the store reads 0.06 to 0.07 V after 1 ps. At tt the uic run stops at t = 0 with 'timestep too small', so tt is left out. |
| `crossings/` | `make crossings JOBS=8` (`benches/records.toml`) at commit 37d5a76, with the clamp's shunt copy closing the limiter. The efficiency rows that `--at pin_dbm=-8` puts on the steady run read efficiency at -8 dBm and 10 uA, not at their own -6 dBm and 20 uA, so their verdicts there do not apply | each block's shortest bench once at ss 85 C, ff -40 C, sf, fs, ss -40 C with fast passives and ff 85 C with slow passives: idle, loop, pg and clamp (both ranges) in `blocks/`, start at -6 dBm in `start/`, steady at -8 dBm and 10 uA in `steady/`. `--corner` runs every row of a bench, so rows that the specification sets at tt are listed at these corners too, and `--at pin_dbm` puts the start and steady rows of other powers on the run at the named power. Every row that applies is met: the clamp settles in both ranges at every crossing (1.8 V range at ss -40 C with fast passives: 1.802 V, top gate 3.15 V; largest replica current 211 nA at ss 85 C, 1.2 V range), and steady at -8 dBm gives at least 1.049 V (ss -40 C with fast passives, at its 10 us cap with 3.6 mV of drift). |
| `steady-slow_cold/` | `signoff sim signoff/allur.toml steady --corner slow_cold -j 2` at commit 4f4ee03 | the steady bench at slow_cold, run until settled: at -8 dBm and 10 uA it stops at its 10 us cap with 3.4 mV of drift, vload 1.127 V; at -6 dBm and 20 uA it settles at 8 us, vload 1.214 V. Each bias node's height above its reference at -8 dBm: b1 0.495, b2 0.635, b3 0.660, b4 0.550, b5 0.537 V (in `values.csv` as bias1_v to bias5_v), so b4 and b5 still sit about 0.1 V under b2 and b3, and every row holds there. |
| `surge/tt/`, `surge/slow_cold/` | `signoff sim signoff/allur.toml surge --corner tt` (and `slow_cold`) `-j 2` at commit 4f4ee03 | the 8 surge cases at each corner. Every 1 us ramp case meets the device rows; the 10 ns edge cases miss them (listed in `signoff/pending`). The peak of vout comes within 0.4 us of the end of the edge in every case. |
| `drop/` | `signoff sim signoff/allur.toml drop --corner tt,slow_cold,fast_hot -j 2` at commit 4f4ee03 | the drop from +10 to -8 dBm in both ranges: vout's lowest point 1.037 V (slow_cold, 1.2 V range); in the 1.8 V range vout is still 20 to 130 mV above its level and moving before the step at tt and slow_cold (vout_pre_drift_mv). |
| `pgstep/step50n/`, `pgstep/step200n/`, `pgstep/step200n_rshunt/` | `signoff sim signoff/allur.toml pg --corner tt -j 2` at commit db32d47, with the pg bench's largest step at 50 ns and at 200 ns, and at 200 ns with `rshunt=1e11` (commit 5a5da7d) | the 2 corner runs and 160 mismatch runs at tt. With 200 ns steps the rising thresholds agree exactly with 50 ns steps and the hysteresis within 1.4 mV, and ngspice's analysis time summed over the runs fell from 900 s to 273 s. With rshunt as well, 15 of the 160 mismatch figures move by one 5 mV step, and every worst figure and every corner figure stays the same. The bench keeps 200 ns steps and rshunt, which the planted hysteresis fault needs to finish at slow_cold. |
| `model/` | `signoff sim signoff/allur.toml model --corner tt` at commit 2788396 | the model bench at tt: the fitted model against the whole circuit on transistors at -8 to 0 dBm and 10 uA, err_mv 6.83 mV, and the fitted chain's 17.3 uA into 1.25 V at -8 dBm (`doc/model.md`, Results at tt) |
| `model-fault/` | the same command at commit 2788396 with `tests/faults/rect_gate.patch` applied and `make layout` | the planted rectifier fault: the fitted chain delivers 4.85 uA into 1.25 V at -8 dBm, so rect_current_8dbm fails, and the faulted transistors do not settle at -6 dBm within the level's 2 us cap (model_settled, 7.35 mV); the model follows them within 7 mV at every power |
| `model-fault-20u/` | `signoff run signoff/allur.toml --only faults` at commit c104cd7 (faulted), and the model bench at tt after b1's feed became 300 kohm (clean) | the planted rectifier fault on the 20u chain: the fitted chain still delivers 18.1 uA into 1.25 V at -8 dBm (22.5 uA clean), so rect_current_8dbm passes under it, and the model's own sensitivity moves from -11.50 to -9.75 dBm, so the fault fails model_sens |
| `sens-empty/` | `signoff sim signoff/allur.toml steady --corner tt --at pin_dbm=-11.25 --at iload=1e-05 --at vset=1.0` on the working tree of 9948c74, then its deck by hand to 20 us | the sensitivity point at -11.25 dBm with the bias nodes from their DC state: 0.9545 V at 9.5 us, 0.9953 V at 20 us (0.73 mV over 0.4 us), approaching about 1.009 V where the preset point reads 1.0100 V |
| `sens-corners/` | `SENS_FIRST_DBM="-11,-10.5,-10" SENS_BIAS_PRESET=0 signoff sim signoff/allur.toml sens --corner slow_cold,fast_hot -j 2` on the working tree of 9948c74 | sensitivity -9.25 dBm at slow_cold and -10.25 dBm at fast_hot, bias nodes from their DC state |
| `datasheet/` | `make datasheet-runs` (`benches/datasheet.toml`), or at typical alone the commands in each part's `run.txt` | the sweeps behind `doc/datasheet.md`: output, efficiency and input impedance against power (`sheet/`), the rectifier with and without threshold compensation (`compare/`), power-good thresholds at the nine corners (`pg/`), and the surge waveforms (`surge/`). Every row there is a stretch row, so its status says nothing. Each part's `run.txt` names the command and commit that made it. |
| `settle/` | `signoff sim` on the steady and start benches, one folder per run, each with its command and commit in `run.txt` and the figures that its log printed; `presets.md` for the 1 ns checks | the steady bench with the bias and top nodes preset (bias_preset=1, which the sensitivity points use). At -10 dBm, tt, store at 1.0 V and 10 uA, the bench without them (commit cd096cc) ran to its 10 us cap at 1.0094 V, still moving 2.9 mV; with them it stops at its first check, 2.5 us, at 1.0381 V (1.3 mV of drift), and a run held to 8 us gives 1.0425 V (0.09 mV), so the figure at 2.5 us reads 4.4 mV low. -10.25 dBm gives 0.9990 V at 2.5 us (0.2 mV). With the presets the steady runs at slow_cold stop at 3 us, 1.2803 V at -8 dBm and 10 uA and 1.2767 V at -6 dBm and 20 uA, where the CI run without them read 1.1183 V at -8 dBm at the 10 us cap, still rising. At tt and -8 dBm (store at 1.25 V) the presets read 1.2614 V at 2.5 us, but b2 moves 26 mV in the first ns, over the 20 mV preset check, so the steady rows keep no bias presets. The start-up from an empty store at -8 dBm gives power-good at 1.82 us and 1.0963 V at slow_cold (8 us cap, 4.98 mV of drift) and 1.04 us and 1.2233 V at fast_hot (3.5 us). The sensitivity search at tt (`sens_tt/`, commit 49c9bb6) gives -10 dBm with -10.25 dBm as its bracket, both points stopping at 2.5 us (ngspice analysis 409 and 393 s on a shared machine). The tables label every figure with the row names of the bench, whatever power the run was at. |
| `iq/` | the idle bench at tt and 1.0 V with a 0 V source on each block's supply, in a scratch copy of the cells (`table.md` says how) | where the 1.08 uA of quiescent current goes, block by block |
| `model-low/` | `signoff sim signoff/allur.toml model --corner tt` at commit 49c9bb6, through a copy of the configuration that runs two block runs at a time (`run.txt`) | the model bench with its two points below the clamp level: err_low_mv 32.8 mV (-7.5 dBm into 20 uA: transistors 1.0799 V, model 1.0471 V), every other figure as in `model/` |
| `stage/` | `signoff sim signoff/allur.toml steady --corner C --at pin_dbm=P --at iload=I --out ...` for the steady points, and `SIGNOFF_POWER=-10 signoff sim runs/stage/point.toml point --corner tt` for the sensitivity point (tools/sens.py's deck, store preset 1.0 V, 10 uA); each folder's `command.txt` names its command and commit, and `figures.txt` holds every figure the run printed | the odd rectifier transistors' reverse current (irev1_ua to irev4_ua, a probe copy with the window's gate and drain voltages and 1 V across) before and after the odd gates moved to the replica's gate and b1 was fed from the first auxiliary stage through 1.2 Mohm. At fast_hot the bias nodes from bk put the largest at 1.30 uA at -6 dBm, 20 uA (0.35 uA at -8 dBm); from the replica's gate it is 0.44 uA at -6 dBm and 0.36 uA at -8 dBm, and at tt 0.40 uA and 0.25 uA, with vload within 0.6 mV of the CI run of 28af42b at tt. At -10 dBm, tt, b1 stands 0.50 V above gnd instead of 0.36 V and the first stage gives 0.214 V instead of 0.151 V, but the second gives 0.248 V instead of 0.304 V, so vload reads 1.0128 V against 1.009 V (the run reached its 10 us cap with 2.9 mV of drift). At slow_cold, -8 dBm, vload reads 1.1229 V (1.1183 V in the CI run of 28af42b, both at the 10 us cap) and the largest reverse current 0.15 uA. The start bench gives power-good at 1.154 us at tt, -8 dBm (1.135 us before) and at 0.971 us at slow_cold, -6 dBm (0.970 us before, limit 1 us). `stage/rect_signoff/` holds `signoff run signoff/allur_rect.toml` on the new layout: SIGNOFF PASS, drc, lvs, extraction, the output row at three corners and the planted missing via. |
| `bulks/` | `python3 runs/bulks/block.py ...` (commands and table in `bulks/results.md`), and `signoff run signoff/allur_rect.toml --only drawn` with the bulk version as the schematic (`bulks/signoff_isolbox.txt`) | the rectifier block at -10 dBm, tt, 10 uA with every bulk on gnd against the bulks of D3 to D8 and their replicas on the lower DC node in isolated p-wells, each behind its own match: 1.1870 V against 1.2349 V, about 0.28 dB at the block's own slope. Magic cannot extract the isolbox and lvs does not know it, so the bulks stay on gnd; the bulk version is kept as `bulks/allur_rect_bulks.sp`. |
| `sizes/` | `python3 -m tools.sizes` once a point, as its `README.md` lists | allur_rect with allur_aux at tt, -10 and -11 dBm, 10 uA, each size behind a match solved from its own pin: transistor width, pumps, gate capacitors and auxiliary pumps on the schematic, and the drawn chain against the one of commit cd096cc on their extracted layouts; in `checks/` the whole-circuit start and clamp runs of that chain and one surge attempt in the auxiliary chain |
| `match/` | the sensitivity deck behind a given match, at tt, on the extracted rectifier of commit d520453, and the rectifier bench's deck of commit b2656f2 (`match/README.md`) | the match solved at the sensitivity point, round by round, and the higher-power rows checked against it; the rectifier bench's own match at -8 dBm and its presets at slow_cold |
