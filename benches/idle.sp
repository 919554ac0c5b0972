ALLUR quiescent current and shunt leakage, no RF
.include cells/allur.sp

.param range18 = 0
vsup sup 0 pwl(0 0 2u {vout_dc})
rsup sup vout 10
xclamp vout 0 gnds t12 t18 range18 vref nbias pbias hys det allur_clamp
xpower vout 0 t12 t18 vref ibias nbias pbias pg vload hys allur_power_good
* the limiter with no RF: its detector and driver hang on vout too
xlim 0 0 vout vref nbias det allur_limit
vgnds gnds 0 0
vvref vref 0 {vref}
iibias 0 ibias {ibias}
rr18 range18 vout {1 + (1-range18)*1e12}
rr12 range18 0 {1 + range18*1e12}
cpad vload 0 1p

.options method=gear reltol=1e-4
.control
save i(vsup) i(vgnds) v(vout) v(pg)
tran 10n 40u 0 10n uic
meas tran isup avg i(vsup) from=30u to=40u
meas tran ish avg i(vgnds) from=30u to=40u
let iq_ua = -isup*1e6
let ishunt_ua = ish*1e6
echo "iq_ua = $&iq_ua"
echo "ishunt_ua = $&ishunt_ua"

rusage time
.endc
.end
