ALLUR power-good thresholds on a stepped supply
.include cells/allur.sp

.param range18 = 0
.param ramp = 0
.param vtop = {range18 > 0.5 ? 2.05 : 1.45}

* a ramp from 0 V to 0.80 V, 5 mV steps held 5 us up to 1.05 V (the rising limits), a ramp to
* the top and back to 1.05 V, 5 mV steps down to 0.75 V, and a ramp to 0.60 V
* A threshold outside the stepped ranges is still found, on a ramp of 0.04 V/us or slower.
* With ramp = 1 the supply instead runs up and down at 0.05 V/us, which shows how much a
* ramp's comparator delay adds to the thresholds (make pgramp).
.param tturn = {ramp > 0.5 ? vtop/0.05e6 : 290u}
.csparam tturn = {tturn}
.csparam tstop = {ramp > 0.5 ? 2*tturn + 10u : 620u}
bsup sup 0 v = {ramp > 0.5 ? (time < tturn ? 0.05e6*time : max(0, vtop - 0.05e6*(time - tturn)))
+ : time < 20u ? 0.80*time/20u
+ : time < 270u ? 0.80 + 5m*(floor((time - 20u)/5u) + min(1, (time - 20u - floor((time - 20u)/5u)*5u)/100n))
+ : time < 290u ? 1.05 + (vtop - 1.05)*(time - 270u)/20u
+ : time < 310u ? vtop - (vtop - 1.05)*(time - 290u)/20u
+ : time < 610u ? 1.05 - 5m*(floor((time - 310u)/5u) + min(1, (time - 310u - floor((time - 310u)/5u)*5u)/100n))
+ : 0.75 - 0.15*(time - 610u)/10u}
rsup sup vout 10
xpower vout 0 t12 t18 vref ibias nbias pbias pg vload hys allur_power_good
vvref vref 0 {vref}
iibias 0 ibias {ibias}
cpad vload 0 1p

* With the hysteresis switch on the wrong signal the comparator oscillates between its thresholds,
* and with 200 ns steps that stopped a run at slow_cold with 'timestep too small'. 100 Gohm from
* every node to gnd (about 10 pA) carries it through.
.options method=gear reltol=1e-4 rshunt=1e11
.control
save v(vout) v(pg)
* Steps of up to 200 ns: the supply sits still for 5 us at a time and the detector moves over
* microseconds. Against 50 ns steps, all 162 runs at tt (corners and mismatch) gave the same
* rising thresholds and hysteresis within 1.4 mV, in under a third of the time.
tran 20n $&tstop 0 200n uic
let pgx = v(pg) - 0.5*v(vout)
meas tran trise when pgx=0 rise=1 td=1u
meas tran tfall when pgx=0 fall=1 td=$&tturn
meas tran rise_v find v(vout) at=$&trise
meas tran fall_v find v(vout) at=$&tfall
let hyst_v = rise_v - fall_v
echo "hyst_v = $&hyst_v"

* pg must hold from the rising threshold to the top of the ramp
let ratio = v(pg)/v(vout)
let thold = trise + 5u
meas tran pg_hold_ratio min ratio from=$&thold to=$&tturn
meas tran vtop_v max v(vout)

rusage time
.endc
.end
