* Bench source, L-match and loads

* 900 MHz source behind 50 ohm, open-circuit amplitude sqrt(400 P), then the L-match.
* The envelope ramps from 0 to pin_dbm over tedge, and at tstep ramps again to pin2_dbm
* over tedge2, or over tedge when tedge2 is 0 (pin2_dbm below -200 means no step).
* lmatch and cmatch default to the product's match; a bench of one block alone passes its own.
* Matched at the sensitivity point: the pin at -11.25 dBm, tt, 10 uA on vload with pg high,
* read by impedance.py over the last 20 periods of the sensitivity deck (2918 ohm, 0.4695 pF),
* and L and C solved for 50 ohm at the source with the coil's own series loss. Rerun behind this
* match, the pin read 2916 ohm and 0.4695 pF (runs/match). The -8 dBm match of the earlier
* design (51.2 nH, 0.233 pF) passed 52.8% of the available power into this pin, and this one 77.7%.
.subckt rf_source rf gnd pin_dbm=-8 tedge=10n pin2_dbm=-999 tstep=1 tedge2=0 lmatch=59.14n cmatch=0.0522p
.param freq = 900e6
.param tramp2 = {tedge2 > 0 ? tedge2 : tedge}
.param amp1 = {sqrt(400*1e-3*pwr(10, pin_dbm/10))}
.param amp2 = {pin2_dbm < -200 ? amp1 : sqrt(400*1e-3*pwr(10, pin2_dbm/10))}
bsrc open gnd v = {amp1}*min(1, time/{tedge})*sin(2*pi*{freq}*time)
+ + ({amp2} - {amp1})*max(0, min(1, (time - {tstep})/{tramp2}))*sin(2*pi*{freq}*time)
rsrc open a 50
* inductor with Q = 30 at 900 MHz
lm a b {lmatch}
rlm b rf {2*3.14159265*freq*lmatch/30}
cm rf gnd {cmatch}
.ends rf_source

* load of 1.0 V / iload
.subckt rload a gnd iload=10u
rl a gnd {1/iload}
.ends rload
