ALLUR steady state from a pre-charged store
.include cells/allur.sp
.include benches/rf_source.sp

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
* a copy of the replica current limit, to read its resistance at this corner
xrref rref 0 0 rhigh w=0.5u l=110u
vrref rref 0 1

* efficiency: load power over available power, in percent
beff eff 0 v = {100*iload/pav}*v(vload)*v(vload)

* store and main DC nodes only; auxiliary, bias and gate nodes start empty
.ic v(vout)={vset} v(vload)={vset} v(xdut.xrect.n2)={vset/4} v(xdut.xrect.n4)={vset/2} v(xdut.xrect.n6)={3*vset/4}
.ic v(xdut.b1)=0 v(xdut.b2)=0 v(xdut.b3)=0 v(xdut.b4)=0 v(xdut.b5)=0

.options method=gear reltol=1e-4
.control
save v(vout) v(vload) v(eff) v(rf) i(vsense) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
+ v(xdut.xrect.n2) v(xdut.xrect.n4) v(xdut.xrect.n6)
+ v(xdut.xrect.n1) v(xdut.xrect.n3) v(xdut.xrect.n5) v(xdut.xrect.n7)
+ v(xdut.xrect.g1) v(xdut.xrect.g3) v(xdut.xrect.g5) v(xdut.xrect.g7)
+ v(xdut.xrect.l1) v(xdut.xrect.l2) v(xdut.xrect.l3) v(xdut.xrect.l4) v(xdut.xrect.l5) i(vrref)
tran 25p 3u 0 25p uic

meas tran vload_v avg v(vload) from=2.5u to=3u
meas tran vout_v avg v(vout) from=2.5u to=3u
meas tran eff_pct avg v(eff) from=2.5u to=3u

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

* pump node and odd gate amplitudes at 900 MHz
meas tran n1hi max v(xdut.xrect.n1) from=2.9u to=3u
meas tran n1lo min v(xdut.xrect.n1) from=2.9u to=3u
let amp_n1_v = (n1hi - n1lo)/2
echo "amp_n1_v = $&amp_n1_v"
meas tran n3hi max v(xdut.xrect.n3) from=2.9u to=3u
meas tran n3lo min v(xdut.xrect.n3) from=2.9u to=3u
let amp_n3_v = (n3hi - n3lo)/2
echo "amp_n3_v = $&amp_n3_v"
meas tran n5hi max v(xdut.xrect.n5) from=2.9u to=3u
meas tran n5lo min v(xdut.xrect.n5) from=2.9u to=3u
let amp_n5_v = (n5hi - n5lo)/2
echo "amp_n5_v = $&amp_n5_v"
meas tran n7hi max v(xdut.xrect.n7) from=2.9u to=3u
meas tran n7lo min v(xdut.xrect.n7) from=2.9u to=3u
let amp_n7_v = (n7hi - n7lo)/2
echo "amp_n7_v = $&amp_n7_v"
meas tran g1hi max v(xdut.xrect.g1) from=2.9u to=3u
meas tran g1lo min v(xdut.xrect.g1) from=2.9u to=3u
let amp_g1_v = (g1hi - g1lo)/2
echo "amp_g1_v = $&amp_g1_v"
meas tran g3hi max v(xdut.xrect.g3) from=2.9u to=3u
meas tran g3lo min v(xdut.xrect.g3) from=2.9u to=3u
let amp_g3_v = (g3hi - g3lo)/2
echo "amp_g3_v = $&amp_g3_v"
meas tran g5hi max v(xdut.xrect.g5) from=2.9u to=3u
meas tran g5lo min v(xdut.xrect.g5) from=2.9u to=3u
let amp_g5_v = (g5hi - g5lo)/2
echo "amp_g5_v = $&amp_g5_v"
meas tran g7hi max v(xdut.xrect.g7) from=2.9u to=3u
meas tran g7lo min v(xdut.xrect.g7) from=2.9u to=3u
let amp_g7_v = (g7hi - g7lo)/2
echo "amp_g7_v = $&amp_g7_v"

* replica currents through their limits
meas tran irref avg i(vrref) from=2.5u to=3u
let rlim = -1/irref
let rd1 = v(xdut.b1) - v(xdut.xrect.l1)
meas tran rv1 avg rd1 from=2.5u to=3u
let irep1_na = 1e9*rv1/rlim
echo "irep1_na = $&irep1_na"
let rd2 = v(xdut.b2) - v(xdut.xrect.l2)
meas tran rv2 avg rd2 from=2.5u to=3u
let irep2_na = 1e9*rv2/rlim
echo "irep2_na = $&irep2_na"
let rd3 = v(xdut.b3) - v(xdut.xrect.l3)
meas tran rv3 avg rd3 from=2.5u to=3u
let irep3_na = 1e9*rv3/rlim
echo "irep3_na = $&irep3_na"
let rd4 = v(xdut.b4) - v(xdut.xrect.l4)
meas tran rv4 avg rd4 from=2.5u to=3u
let irep4_na = 1e9*rv4/rlim
echo "irep4_na = $&irep4_na"
let rd5 = v(xdut.b5) - v(xdut.xrect.l5)
meas tran rv5 avg rd5 from=2.5u to=3u
let irep5_na = 1e9*rv5/rlim
echo "irep5_na = $&irep5_na"

rusage time
.endc
.end
