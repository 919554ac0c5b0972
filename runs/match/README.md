# Match at the sensitivity point

The bench's L-match (`benches/rf_source.sp`) is solved from the rf pin's large-signal impedance at the lowest power that holds 1.0 V into 10 uA with pg high, at tt, on the extracted rectifier of commit d520453 (20u rectifying transistors, 300 fF gate capacitors, odd gates on the replica's gate). Each run is one point of the sensitivity search's deck (`tools/sens.py`: the steady bench with the store at 1.0 V, the chain and bias nodes preset, 10 uA), with the rf pin's last 20 periods written as `benches/datasheet.toml`'s sheet bench does, and the pin's parallel R and C read by `tools/impedance.py`. `tools/lmatch.py` then gives the match for the next run. Every point stopped at its first settling check, 2.5 us, with under 3 mV of drift over its last 0.4 us, and every preset was within 7 mV 1 ns in, except the first round, whose bias heights were those of the earlier chain (22 mV off at b2; the heights in `benches/steady.sp` were then set to this chain's).

| Round | Power (dBm) | Match (nH, pF) | vload (V) | Drift (mV) | Pin (ohm, pF) | Next match (nH, pF) |
|---|---|---|---|---|---|---|
| 1 | -11.0 | 60, 0.05 (a guess from the block runs) | 1.0473 | 0.95 | 2852, 0.4697 | 58.55, 0.0571 |
| 1 | -10.5 | 60, 0.05 | 1.1181 | 2.62 | 2733, 0.4700 | 57.44, 0.0666 |
| 2 | -11.25 | 58.55, 0.0571 | 1.0127 | 0.11 | 2918, 0.4695 | 59.14, 0.0522 |
| 2 | -11.5 | 58.55, 0.0571 | 0.9768 | 1.15 | 2998, 0.4694 | |
| 3 | -11.25 | 59.14, 0.0522 | 1.0138 | | 2916, 0.4695 | 59.15, 0.0521 |

-11.25 dBm is the lowest power of the search's 0.25 dB grid that holds, so the match is solved there: 59.14 nH and 52.2 fF, which the third round leaves within 0.2%. It passes 77.7% of the available power into that pin (`tools/lmatch.py`'s pin_share), where the earlier design's -8 dBm match (51.2 nH, 0.233 pF) would pass 52.8%. Note that the pin's 0.47 pF leaves only 52 fF for the match's capacitor: a series coil with a shunt capacitor cannot match this pin above about 3.5 kohm.

The rows at higher power were then run against this match at single corners with `signoff sim signoff/allur.toml BENCH --corner C`: steady at tt (out_8dbm 1.2694 V, eff_6dbm 12.71 %, largest reverse current 0.19 uA at -8 dBm and 0.31 uA at -6 dBm), steady at fast_hot, -6 dBm and 20 uA (12.43 %, 1.2496 V, reverse current 0.468 uA against 0.5), start at slow_cold, -6 dBm (pg_time 0.819 us, 0.970 us before), and clamp at slow_cold (1.2731 and 1.8062 V, thick-oxide 3.053 V, replica 61 nA). Nothing pulled apart, so the match was not traded between rows.

The runs used a scratch command bench (the sensitivity deck with the match as a parameter), which is not kept; `benches/datasheet.toml`'s sheet bench reads the same pin at the steady bench's own presets.

## The rectifier bench's own match

`signoff/allur_rect.toml` runs the drawn rectifier with its auxiliary chain alone (`benches/rect.sp`, -8 dBm, 100 kohm, 10 pF). Its pin lacks the limiter's and the wiring's capacitance, so behind the product's match it is detuned: in the CI run of 5849e2b it gave 0.890 V at fast_hot and 1.028 V at tt, and allur_rect ended in SIGNOFF FAIL. The bench now has a match of its own, solved the same way on its own deck at -8 dBm, tt, on the extracted rectifier (the deck of `signoff sim signoff/allur_rect.toml rect --corner tt` with the match set and the rf pin's last 20 periods written, a scratch copy that is not kept):

| Round | Match (nH, pF) | vout (V) | Drift (mV) | Pin (ohm, pF) | Next match (nH, pF) |
|---|---|---|---|---|---|
| 0 | 59.14, 0.0522 (the product's) | 1.0275 | 1.62 | 3310, 0.2874 | 62.53, 0.2069 |
| 1 | 62.53, 0.2069 | 1.5780 | 0.46 | 2497, 0.2918 | 55.16, 0.2661 |
| 2 | 55.16, 0.2661 | 1.5752 | 0.16 | 2495, 0.2915 | 55.14, 0.2666 |

The third solve leaves the match within 0.2%, so the bench takes 55.16 nH and 0.2661 pF. Its presets are the node heights at slow_cold, the slowest corner, where the auxiliary chain's top nodes charge for tens of microseconds: a 12 us run from the earlier presets (vout 1.45 V) ended at 1.6146 V, still rising 0.9 mV/us; one from that run's heights ended at 1.6645 V, rising 0.2 mV/us; and one from the heights of that second run (the bench's presets now) ended at 1.6945 V, rising 0.07 mV/us and slowing by about 15% a microsecond, where the bench's 2.5 to 3 us window reads 1.693 V. With the new match `signoff sim signoff/allur_rect.toml rect --corner tt,slow_cold,fast_hot -j 3` at commit b2656f2 reads rect_out 1.5707 V at tt, 1.6930 V at slow_cold and 1.4230 V at fast_hot, with at most 0.22 mV of drift.
