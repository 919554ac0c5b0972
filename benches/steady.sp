ALLUR steady state from a pre-charged store
.include cells/allur.sp
.include benches/rf_source.sp

.param rl = {1/iload}
.param pav = {1e-3*pwr(10, pin_dbm/10)}
* settled levels from the typical corner, used only as start values
.param vset = {pin_dbm > -7 ? 1.10 : 1.08}

xsrc rfm 0 rf_source pin_dbm={pin_dbm} tedge=10n
vsense rfm rf 0
xdut rf 0 gnds vout vload pg 0 vref ibias allur
vgnds gnds 0 0
vvref vref 0 {vref}
iibias 0 ibias {ibias}
xstore vout 0 cap_cmim w=81.6u l=81.6u
xload vload 0 rload iload={iload}

* store and main DC nodes only; auxiliary, bias and gate nodes start empty
.ic v(vout)={vset} v(vload)={vset} v(xdut.xrect.n2)={vset/4} v(xdut.xrect.n4)={vset/2} v(xdut.xrect.n6)={3*vset/4}
.ic v(xdut.b1)=0 v(xdut.b2)=0 v(xdut.b3)=0 v(xdut.b4)=0 v(xdut.b5)=0

.options method=gear reltol=1e-4
.control
save v(vout) v(vload) v(rf) i(vsense) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
+ v(xdut.xrect.n2) v(xdut.xrect.n4) v(xdut.xrect.n6)
tran 25p 3u 0 25p

let pload = v(vload)*v(vload)/rl
meas tran vload_v avg v(vload) from=2.5u to=3u
meas tran vout_v avg v(vout) from=2.5u to=3u
meas tran pl avg pload from=2.5u to=3u
let eff = 100*pl/pav
echo "eff_pct = $&eff"

* stage steps
meas tran step1_v avg v(xdut.xrect.n2) from=2.5u to=3u
let d2 = v(xdut.xrect.n4) - v(xdut.xrect.n2)
let d3 = v(xdut.xrect.n6) - v(xdut.xrect.n4)
let d4 = v(vout) - v(xdut.xrect.n6)
meas tran step2_v avg d2 from=2.5u to=3u
meas tran step3_v avg d3 from=2.5u to=3u
meas tran step4_v avg d4 from=2.5u to=3u

* bias above reference, and drift over the window
let o1 = v(xdut.b1)
let o2 = v(xdut.b2) - v(xdut.xrect.n2)
let o3 = v(xdut.b3) - v(xdut.xrect.n4)
let o4 = v(xdut.b4) - v(xdut.xrect.n6)
let o5 = v(xdut.b5) - v(vout)
meas tran bias1_v avg o1 from=2.5u to=3u
meas tran bias2_v avg o2 from=2.5u to=3u
meas tran bias3_v avg o3 from=2.5u to=3u
meas tran bias4_v avg o4 from=2.5u to=3u
meas tran bias5_v avg o5 from=2.5u to=3u
meas tran b1e avg o1 from=2.9u to=3u
meas tran b1s avg o1 from=2.5u to=2.6u
meas tran b2e avg o2 from=2.9u to=3u
meas tran b2s avg o2 from=2.5u to=2.6u
meas tran b3e avg o3 from=2.9u to=3u
meas tran b3s avg o3 from=2.5u to=2.6u
meas tran b4e avg o4 from=2.9u to=3u
meas tran b4s avg o4 from=2.5u to=2.6u
meas tran b5e avg o5 from=2.9u to=3u
meas tran b5s avg o5 from=2.5u to=2.6u
let dr1 = 1000*(b1e - b1s)
let dr2 = 1000*(b2e - b2s)
let dr3 = 1000*(b3e - b3s)
let dr4 = 1000*(b4e - b4s)
let dr5 = 1000*(b5e - b5s)
echo "drift1_mv = $&dr1"
echo "drift2_mv = $&dr2"
echo "drift3_mv = $&dr3"
echo "drift4_mv = $&dr4"
echo "drift5_mv = $&dr5"
.endc
.end
