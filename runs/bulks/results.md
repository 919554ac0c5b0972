# Rectifier bulks on gnd against bulks on the lower DC node

Each line is one run of `python3 runs/bulks/block.py FOLDER --rect RECT --aux cells/allur_aux.sp --header HEADER --pin P --lmatch L --cmatch C --vset V --bias 0.52,0.76,1.18,1.46,1.60`, at commit 5dbabb7. It runs benches/compare.sp (allur_rect and allur_aux alone, 10 uA, tt) on schematics, with the bias nodes preset as well as the store and n2, n4, n6, and prints the pin's parallel R and C over the last 20 periods and the L-match they call for. HEADER is the tt header that signoff writes (kit corner libraries, `.temp 27`, `method=gear reltol=1e-4`).

Version G is cells/allur_rect.sp (every bulk on gnd). Version W is `allur_rect_bulks.sp` here: D3 to D8 and the replicas MR2 to MR5 with their bulks on n2, n4 and n6 (the DC node below the pump node each transistor touches, and the replica's with the transistor it bounds), and one isolbox per isolated p-well (p-well on n2, n4, n6, nwell ring and nBuLay on vout, substrate gnd, 15 x 13 um and 18 x 13 um estimated). Each version was rerun behind the match its last run called for until the match moved by under 1%.

| Run | Version | pin (dBm) | match (nH, pF) | settled at (us) | drift (mV) | vout (V) | rp (ohm) | cp (pF) | next match (nH, pF) |
|---|---|---|---|---|---|---|---|---|---|
| g1 | G | -10 | 55.36, 0.3243 | 9.0 | 2.93 | 1.1401 | 3078 | 0.1764 | 60.56, 0.3335 |
| g2 | G | -10 | 60.56, 0.3335 | 7.5 | 2.70 | 1.1881 | 2988 | 0.1768 | 59.77, 0.3397 |
| g3 | G | -10 | 59.77, 0.3397 | 7.5 | 2.68 | 1.1870 | 2988 | 0.1767 | 59.77, 0.3397 |
| w1 | W | -10 | 60.56, 0.3335 | 6.5 | 2.79 | 1.2350 | 2955 | 0.1786 | 59.47, 0.3403 |
| w2 | W | -10 | 59.47, 0.3403 | 6.5 | 2.82 | 1.2349 | 2954 | 0.1786 | 59.47, 0.3403 |
| g4 | G | -9.75 | 59.77, 0.3397 | 7.0 | 2.64 | 1.2291 | 2911 | 0.1772 | 59.08, 0.3451 |

Behind its own match, W gives 47.9 mV more than G at -10 dBm (1.2349 V against 1.1870 V). G's own slope from -10 to -9.75 dBm is 0.168 V/dB (g3 and g4, both behind G's -10 dBm match), so G would need about -9.715 dBm to give W's output (5.8 mV above g4, at the same slope): the bulks gain about 0.28 dB here, under the 0.3 dB that would justify drawing them. The block runs on schematics with no wiring capacitance, so cp reads about 0.05 pF under the drawn rectifier's, in both versions alike.

The sign-off tools cannot carry the isolated p-wells either: with the bulk version as the schematic (`signoff_isolbox.txt`), the extraction refuses the isolbox (Magic cannot extract it, and a netlist of the project's own would have to be named as extracted) and lvs reports each isolbox as neither a defined subcircuit nor a device of the kit. The bulks therefore stay on gnd, and `allur_rect_bulks.sp` is kept here as the bulk version with these figures.
