* Bench source, L-match and loads

* 900 MHz source behind 50 ohm, open-circuit amplitude sqrt(400 P), then the L-match.
* The envelope ramps from 0 to pin_dbm over tedge, and at tstep ramps again to pin2_dbm
* over tedge2, or over tedge when tedge2 is 0 (pin2_dbm below -200 means no step).
.subckt rf_source rf gnd pin_dbm=-8 tedge=10n pin2_dbm=-999 tstep=1 tedge2=0
.param freq = 900e6
.param tramp2 = {tedge2 > 0 ? tedge2 : tedge}
.param amp1 = {sqrt(400*1e-3*pwr(10, pin_dbm/10))}
.param amp2 = {pin2_dbm < -200 ? amp1 : sqrt(400*1e-3*pwr(10, pin2_dbm/10))}
.param lmatch = 59.14n
.param cmatch = 0.0522p
* Conjugate match to the rf pin at -8 dBm, tt, 10 uA on vload, with the limiter in the chip:
* the pin measured rp_ohm = 2117 and cp_pf = 0.366 (impedance.py on v(rf) and i(vsense), last
* 0.4 us of the 3 us steady run), and L and C solve 50 ohm at the source with the coil's own
* series loss. With these values the pin measures 2145 ohm and 0.366 pF at -8 dBm, and 1417 ohm
* and 0.376 pF at -6 dBm and 20 uA. The earlier 68.0 nH and 0.234 pF matched the pin without
* the limiter.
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
