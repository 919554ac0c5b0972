ALLUR clamp loop gain, broken at the OTA input

.param range18 = 0
* vout fed by a current source; the control section adds what the divider and OTA draw
iin 0 vout dc {ishunt}
xstore vout 0 cap_cmim w=81.6u l=81.6u
xdiv vout 0 tap t12r t18 hys allur_divider
xclamp vout 0 gnds t12 t18 range18 vref nbias pbias hys det allur_clamp
* the limiter with no RF loads the clamp's shunt copy as on the chip
xlim 0 0 vout vref nbias det allur_limit
xbias vout ibias 0 nbias pbias vout allur_bias
vgnds gnds 0 0
vvref vref 0 {vref}
iibias 0 ibias {ibias}
vhys hys 0 0
rr18 range18 vout {1 + (1-range18)*1e12}
rr12 range18 0 {1 + range18*1e12}

* loop break at the OTA input: closed at DC, open at AC; t18 is the range strap and stays wired
lb12 t12r t12 1g
vinj inj 0 dc 0 ac 1
* the OTA input gate still loads the divider side, estimated
ctl12 t12r 0 60f
cb12 inj t12 1

.nodeset v(vout)={range18 > 0.5 ? 1.80 : 1.28}
.options method=gear reltol=1e-4
.control
* the limiter and divider share the source, so step its value until the shunt path carries ishunt
op
let itarget = @iin[dc]
set itarget = "$&itarget"
repeat 4
  let isx = @iin[dc] + $itarget - i(vgnds)
  alter iin dc = isx
  op
end
let ishunt_op_ua = i(vgnds)*1e6
echo "ishunt_op_ua = $&ishunt_op_ua"
ac dec 20 1 1g
let lg = -v(t12r)/v(t12)
let lgdb = db(lg)
let lgph = cph(lg)*180/pi
meas ac ugf_hz when lgdb=0 fall=1
meas ac phu find lgph at=$&ugf_hz
let pm_deg = 180 + phu
echo "pm_deg = $&pm_deg"
meas ac dc_gain_db find lgdb at=1

rusage time
.endc
.end
