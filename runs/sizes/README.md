# Sizes of the rectifier chain

Block runs of allur_rect with allur_aux at tt, 27 C, into 10 uA (100 kohm) and the 10 pF store, as `benches/compare.sp` wires them. Every point sits behind a match of its own. `tools/sizes.py` runs it at -10 dBm behind a first match, reads the pin's parallel R and C over the last 20 periods (`tools/impedance.py`), solves the L-match with a Q = 30 coil (`tools/lmatch.py`) and runs again behind the new match until the match moves by less than 1%. The output at -11 dBm is then read behind that same match. The -10 dBm figure comes from the last round, whose own solution is within 1% of the match it ran behind.

Each run starts from the end state of the run before it (the first from rough guesses). vout, n2, n4, n6, b1 to b5 and the auxiliary top node are held at those values during the operating point with `.ic` and no `uic`. The -11 dBm run starts with vout, n2, n4 and n6 at 0.85 times their -10 dBm values and with every bias node moved by the same amount as its reference node. A run goes on 0.5 us at a time from 2.5 us until vout moves less than 1 mV over 0.4 us, which is tighter than the compare bench's 3 mV, because the bias chain creeps with a time constant of microseconds. Every figure below settled at 2.5 us with at most 0.96 mV of drift over its last 0.4 us. One nanosecond into each run the store and chain nodes are within 1.5 mV of their presets. b1 is further off (11 to 20 mV, the preset_err_mv of each record), because it is a small node that moves as soon as the operating point lets go.

## Results

Every point up to w20_p0.6_a1_l1_g2_halfr simulates the schematic. The sweep ran on the cells of commit cd096cc (10u rectifying transistors, 5u replicas, 0.6 pF pumps, 1.2 pF storage, 150 fF gate capacitors, 300 and 600 kohm gate resistors), and each point changes only what its row names. Storage always stays at twice the pump. w20_p0.6_a1_l1_g2_halfr is the 20u chain with 300 fF gate capacitors and the gate resistors halved to 150 and 300 kohm. The last two rows are the extracted layouts, at commit cd096cc and as drawn now. Gain is the output difference from the reference at -10 dBm divided by the point's own slope from -11 to -10 dBm. The reference is w10_p0.6_a1_l1 for schematic points and extracted_old for extracted points.

| Point | D1-D8 (um) | Gate caps (fF) | Pump (pF) | Aux pumps 3-6 | Aux pumps 1-2 | Match (nH, pF) | Rounds | Rp (ohm) | Cp (pF) | vout at -10 dBm (V) | Drift (mV) | vout at -11 dBm (V) | Drift (mV) | Gain at -10 dBm (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| w10_p0.6_a1_l1 | 10 | 150 | 0.6 | 1x | 1x | 58.43, 0.3505 | 2 | 2837 | 0.1774 | 1.2019 | 0.35 | 1.0493 | 0.69 | 0 |
| w7_p0.6_a1_l1 | 7 | 150 | 0.6 | 1x | 1x | 58.67, 0.3649 | 2 | 2876 | 0.1607 | 1.1813 | 0.35 | 1.0297 | 0.73 | -0.14 |
| w14_p0.6_a1_l1 | 14 | 150 | 0.6 | 1x | 1x | 58.23, 0.3310 | 3 | 2816 | 0.1986 | 1.2160 | 0.34 | 1.0623 | 0.67 | +0.09 |
| w20_p0.6_a1_l1 | 20 | 150 | 0.6 | 1x | 1x | 58.25, 0.3007 | 3 | 2809 | 0.2288 | 1.2248 | 0.26 | 1.0697 | 0.66 | +0.15 |
| w28_p0.6_a1_l1 | 28 | 150 | 0.6 | 1x | 1x | 58.37, 0.2617 | 4 | 2820 | 0.2668 | 1.2199 | 0.30 | 1.0634 | 0.67 | +0.12 |
| w10_p0.45_a1_l1 | 10 | 150 | 0.45 | 1x | 1x | 58.43, 0.3505 | 1 | 2888 | 0.1756 | 1.2008 | 0.35 | 1.0482 | 0.64 | -0.01 |
| w10_p0.9_a1_l1 | 10 | 150 | 0.9 | 1x | 1x | 58.43, 0.3505 | 1 | 2786 | 0.1792 | 1.2019 | 0.46 | 1.0493 | 0.84 | 0.00 |
| w10_p0.6_a3_l1 | 10 | 150 | 0.6 | 3x | 1x | 56.42, 0.3656 | 2 | 2622 | 0.1803 | 1.1897 | 0.56 | 1.0362 | 0.95 | -0.08 |
| w10_p0.6_a1_l3 | 10 | 150 | 0.6 | 1x | 3x | 56.55, 0.3656 | 2 | 2640 | 0.1791 | 1.2114 | 0.35 | 1.0540 | 0.64 | +0.06 |
| w20_p0.6_a1_l3 | 20 | 150 | 0.6 | 1x | 3x | 56.26, 0.3170 | 2 | 2610 | 0.2304 | 1.2343 | 0.34 | 1.0743 | 0.62 | +0.20 |
| w10_p0.6_a1_l1_g2 | 10 | 300 | 0.6 | 1x | 1x | 57.73, 0.3491 | 3 | 2762 | 0.1850 | 1.2381 | -0.01 | 1.0854 | 0.09 | +0.24 |
| w20_p0.6_a1_l1_g2 | 20 | 300 | 0.6 | 1x | 1x | 57.66, 0.2955 | 3 | 2737 | 0.2393 | 1.2671 | -0.13 | 1.1124 | 0.04 | +0.42 |
| w20_p0.6_a1_l1_g2_halfr | 20 | 300 | 0.6 | 1x | 1x | 58.62, 0.3174 | 2 | 2862 | 0.2087 | 1.2261 | -0.12 | 1.0564 | -0.45 | +0.14 |
| extracted_old | 10 | 150 | 0.6 | 1x | 1x | 58.80, 0.2967 | 3 | 2870 | 0.2279 | 1.2044 | 0.30 | 1.0520 | 0.73 | 0 |
| extracted_new | 20 | 300 | 0.6 | 1x | 1x | 57.99, 0.2433 | 3 | 2781 | 0.2884 | 1.2726 | -0.10 | 1.1186 | 0.04 | +0.44 |

The pumps do not matter between 0.45 and 0.9 pF. Width helps up to about 20u and then falls off, because with fixed 150 fF gate capacitors the even gates follow their pump node less closely as the gate grows. Twice the gate capacitance is worth 0.24 dB at 10u and 0.27 dB at 20u. Three times the top four auxiliary pumps loses 0.08 dB behind its own match. The +30 mV seen earlier with that change came from a whole-circuit run behind the product's match, which the added pin capacitance retunes. Three times the bottom two auxiliary pumps lifts b1 and gains 0.05 to 0.06 dB, which is too little to be kept. Halving the gate resistors takes away the whole gain of the larger gate capacitors (w20_p0.6_a1_l1_g2_halfr against w20_p0.6_a1_l1_g2), so the larger capacitors only pay with 300 and 600 kohm, which gives gate time constants of about 100 ns.

On the extracted layouts the 20u chain with 300 fF gate capacitors gains 0.44 dB at -10 dBm. At -11 dBm it still gives 1.119 V into 10 uA, against 1.052 V for the chain of commit cd096cc.

## Whole-circuit checks of the 20u chain with 300 fF gate capacitors

The chain was drawn (173.7 by 97.7 um, 43 um tiles) and `signoff run signoff/allur_rect.toml` passed: drc, lvs, extraction, rect_out of 1.519, 1.535 and 1.358 V at tt, slow_cold and fast_hot, and the planted missing via (`checks/allur_rect_signoff.txt`). The whole circuit was then run on that extracted layout behind the product's match, which was solved for the chain of commit cd096cc. The printed output of each command is kept in `checks/`.

| Command | Figure | 20u, 300 fF | Commit cd096cc chain |
|---|---|---|---|
| `signoff sim signoff/allur.toml start --corner slow_cold --at pin_dbm=-6` | pg_time | 1.357 us (missed, at most 1.0) | 0.970 us (CI run of 28af42b) |
| the same behind 50.46 nH and 0.181 pF | pg_time | 0.932 us | |
| `signoff sim signoff/allur.toml clamp --corner slow_cold --at range18=1 --at pin_dbm=10` | top gate to bulk (clamp_thick) | 3.071 V | 3.103 V |
| same | largest replica current | 0.62 nA | 12.5 nA |
| same | vout | 1.818 V | 1.805 V |

The clamp level is not at risk. The limiter's loop holds the larger chain's current into the 1.8 V level to the same shunt current (14 uA). Power-good is at risk, but only through the match. The larger chain adds about 0.06 pF to the pin (extracted, at -10 dBm), which detunes the product's match, and behind it power-good comes 0.39 us late at slow_cold and -6 dBm. Behind a match moved by that capacitance it comes in 0.932 us, earlier than today. That match (50.46 nH, 0.181 pF) was estimated by adding the block runs' change in Rp and Cp to the whole-circuit pin of 2117 ohm and 0.366 pF that the product's match was solved for, then solving it with `tools/lmatch.py`. It was not solved on the whole circuit, and the run was made with a scratch edit of `benches/rf_source.sp` that is not committed.

Behind the same moved match the steady bench at tt and 10 uA (`signoff sim signoff/allur.toml steady --corner tt --at pin_dbm=-10 --at iload=1e-5`, and at -10.5 dBm) gives vload 1.064 V at -10 dBm and 0.956 V at -10.5 dBm. Both runs reached the 10 us cap with 3.1 and 3.5 mV of drift over the last 0.4 us, still rising. The chain of commit cd096cc holds 1.0 V at -10 dBm and gives 0.961 V at -10.25 dBm in the sensitivity search, so the whole circuit gains roughly a quarter of a dB, about half of the block gain. The sensitivity search itself was not run.

The cells therefore stay at the sizes of commit cd096cc on this branch. The larger chain is commit c3ccdc8, to be taken together with the product's match solved again at -8 dBm, tt, 10 uA. A steady run at -10 dBm, tt behind the unchanged match stopped at 4.5 us on the vload drift while pg was still low (vout 0.907 V and rising), so it gives no figure.

## Surge attempt in the auxiliary chain

Each thin-oxide auxiliary diode was replaced by two in series, both gates on the diode's own compensation node, so that the pair might split the reverse voltage. `signoff sim signoff/allur.toml surge --corner tt --at from_dbm=-99 --at tedge=1e-8 --at range18=0` on the chain of commit cd096cc:

| Figure | Two in series | One diode |
|---|---|---|
| thin_vgs_max_v | 2.669 V (XA11B) | 2.690 V (XA11) |
| thin_vds_max_v | 2.988 V (XA11B) | 2.763 V (XA11) |
| thick_max_v | 3.474 V (limiter switch) | 3.409 V (limiter switch) |
| vout_peak_v | 1.412 V | 1.428 V |

The pair does not share the voltage. With both gates on one node, the midpoint follows the terminal that is low, so the device next to the high terminal takes almost all of it and VDS got worse. The start bench at -8 dBm, slow_cold was not run for it, because the stress rows already fail. Sharing needs a midpoint held near half the swing (a gate of its own, or capacitors), which was not tried.

## Commands

Each point was run from the project's root on the cells of commit cd096cc, for example

```
python3 -m tools.sizes build/sizes/w20_p0.6_a1_l1_g2 --width 20 --pump 0.6 --aux 1 --aux-low 1 --gate 2 --match 58.43 0.3505 --presets PRESETS.json
```

with `--match` the baseline's converged match and `--presets` its end state at -10 dBm (`presets_10dbm.json` from the w10_p0.6_a1_l1 run), except that w10_p0.6_a1_l1 and w10_p0.6_a3_l1 started from rough guesses and the 58.97 nH, 0.3461 pF match. The -11 dBm run follows in the same command. The extracted rows took allur_rect from a netlist with `--rect-netlist`: at commit cd096cc from the `cells.spice` that `signoff sim benches/datasheet.toml compare` writes, and as drawn now from `build/signoff/allur_rect/netlists/allur_rect.spice` after `make layout` and `signoff run signoff/allur_rect.toml`. w20_p0.6_a1_l1_g2_halfr ran a draft of `cells/allur_rect.sp` with the halved gate resistors and extracted_new the cells as drawn now, both with no size options. The schematic as drawn now is the netlist of w20_p0.6_a1_l1_g2. Each `*.json` here is the `result.json` that the command wrote, with every round. The table above was assembled from those files.
