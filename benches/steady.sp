ALLUR steady state from a charged store
.include cells/allur.sp
.include benches/rf_source.sp

.param pav = {1e-3*pwr(10, pin_dbm/10)}

* start values and run length
* The store starts 2% under the 1.275 V clamp level, so that the clamp amplifier holds the
* shunt gate off at the operating point.
.param vset = 1.25
.param tfirst = 2.5u
.csparam vset = {vset}
.csparam tmin = {tfirst}
.csparam tmax = 10u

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

* Bias presets, off unless bias_preset = 1, with the heights above each stage's DC node at which
* the circuit settles at -8 dBm, tt (BIAS_ABOVE and TOP_ABOVE in model/fit.py). With no RF yet
* the compensated auxiliary diodes conduct between neighbouring bias nodes, which move 13 to 26 mV
* in the first ns at tt and up to 46 mV at fast_hot (runs/settle/presets.md), so the presets pass
* the 20 mV preset check at tt and store voltages up to about 1.1 V only.
.param bias_preset = 0
.csparam bias_preset = {bias_preset}
.param h1 = 0.48 h2 = 0.46 h3 = 0.59 h4 = 0.65 h5 = 0.66 htop = 0.24
.csparam h1 = {h1}
.csparam h2 = {h2}
.csparam h3 = {h3}
.csparam h4 = {h4}
.csparam h5 = {h5}
.csparam htop = {htop}

* Presets on the store and the main chain's DC nodes, and with bias_preset on the bias and top
* nodes, held during the operating point so that the capacitors' inner plates charge too. Under
* uic the kit's cap_cmim shares a preset on its outer node into its empty inner plate within a
* picosecond. Without the bias presets the bias nodes start from their DC state with no RF, and
* near 1.0 V the store sags under the load and recharges for microseconds.
.ic v(vout)={vset} v(xdut.xrect.n2)={vset/4} v(xdut.xrect.n4)={vset/2} v(xdut.xrect.n6)={3*vset/4}
.if (bias_preset > 0.5)
.ic v(xdut.b1)={h1} v(xdut.b2)={vset/4 + h2} v(xdut.b3)={vset/2 + h3} v(xdut.b4)={3*vset/4 + h4}
.ic v(xdut.b5)={vset + h5} v(xdut.xaux.top)={vset + h5 + htop}
.endif

* Reverse-current probes: a copy of each odd rectifying transistor, outside the circuit, whose
* gate and drain are set after the run from the window's gate and DC node, with 1 V from its pump
* side to its drain. Its bulk is where the rectifier's is.
vrevd1 revd1 0 0
vrevg1 revg1 0 0
vrevs1 revs1 0 1
xrev1 revs1 revg1 revd1 0 sg13_hv_nmos w=20u l=0.45u
vrevd2 revd2 0 0
vrevg2 revg2 0 0
vrevs2 revs2 0 1
xrev2 revs2 revg2 revd2 0 sg13_hv_nmos w=20u l=0.45u
vrevd3 revd3 0 0
vrevg3 revg3 0 0
vrevs3 revs3 0 1
xrev3 revs3 revg3 revd3 0 sg13_hv_nmos w=20u l=0.45u
vrevd4 revd4 0 0
vrevg4 revg4 0 0
vrevs4 revs4 0 1
xrev4 revs4 revg4 revd4 0 sg13_hv_nmos w=20u l=0.45u

* 100 Gohm from every node to gnd lets the operating point converge with the presets (about
* 10 pA per node). With 1 Tohm it fell back to a transient operating point at tt.
.options method=gear reltol=1e-4 rshunt=1e11
.control
save v(vout) v(vload) v(eff) v(rf) i(vsense) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
+ v(xdut.xrect.n2) v(xdut.xrect.n4) v(xdut.xrect.n6)
+ v(xdut.xrect.n1) v(xdut.xrect.n3) v(xdut.xrect.n5) v(xdut.xrect.n7)
+ v(xdut.xrect.g1) v(xdut.xrect.g3) v(xdut.xrect.g5) v(xdut.xrect.g7)
+ v(xdut.xrect.l1) v(xdut.xrect.l2) v(xdut.xrect.l3) v(xdut.xrect.l4) v(xdut.xrect.l5) i(vrref)
+ v(xdut.xclamp.gate) v(xdut.xaux.top) i(vrevs1) i(vrevs2) i(vrevs3) i(vrevs4)
* Run until v(vload) has settled: the run pauses at tmin, and goes on 0.5 us at a time while the
* drift of v(vload) over the last 0.4 us (mean of its last 0.1 us less that of the 0.1 us 0.4 us
* earlier) exceeds 3 mV, or the clamp's gate still moves more than 10 mV (vout can stand still
* at the top of an overshoot while the gate comes up), up to tmax. The figures below are read
* over the last 0.5 us before the pause, and settle_us says where that was. The loop counts its
* rounds, so that a failed measure cannot keep it going, and each round starts its four means
* far apart, so that a measure that fails leaves the run going on rather than a stale mean that
* looks settled.
setplot const
let tend = tmin
let rounds = 0
stop when time > $&tend
tran 25p $&tmax 0 25p
let busy = 1
while busy > 0
  let te0 = tend - 0.5u
  let te1 = tend - 0.4u
  let te9 = tend - 0.1u
  let settle_a = 0
  let settle_b = 1
  let settle_c = 0
  let settle_d = 1
  meas tran settle_a avg v(vload) from=$&te0 to=$&te1
  meas tran settle_b avg v(vload) from=$&te9 to=$&tend
  meas tran settle_c avg v(xdut.xclamp.gate) from=$&te0 to=$&te1
  meas tran settle_d avg v(xdut.xclamp.gate) from=$&te9 to=$&tend
  let busy = (1000*abs(settle_b - settle_a) gt 3 or 1000*abs(settle_d - settle_c) gt 10) and tend lt tmax - 0.25u
  let rounds = rounds + 1
  let busy = busy and rounds lt 16
  if busy > 0
    let tend = min(tend + 0.5u, tmax)
    delete all
    if tend lt tmax
      stop when time > $&tend
    end
    resume
  end
end
let settle_us = 1e6*tend
echo "settle_us = $&settle_us"

* presets after 1 ns
* A failed operating point falls back to a transient one without the presets, which shows here.
meas tran vout_start_v find v(vout) at=1n
meas tran n2_start find v(xdut.xrect.n2) at=1n
meas tran n4_start find v(xdut.xrect.n4) at=1n
meas tran n6_start find v(xdut.xrect.n6) at=1n
let preset_err = abs(vout_start_v - vset)
let preset_err = max(preset_err, abs(n2_start - vset/4))
let preset_err = max(preset_err, abs(n4_start - vset/2))
let preset_err = max(preset_err, abs(n6_start - 3*vset/4))
if bias_preset > 0.5
  meas tran b1_start find v(xdut.b1) at=1n
  meas tran b2_start find v(xdut.b2) at=1n
  meas tran b3_start find v(xdut.b3) at=1n
  meas tran b4_start find v(xdut.b4) at=1n
  meas tran b5_start find v(xdut.b5) at=1n
  meas tran top_start find v(xdut.xaux.top) at=1n
  let preset_err = max(preset_err, abs(b1_start - h1))
  let preset_err = max(preset_err, abs(b2_start - vset/4 - h2))
  let preset_err = max(preset_err, abs(b3_start - vset/2 - h3))
  let preset_err = max(preset_err, abs(b4_start - 3*vset/4 - h4))
  let preset_err = max(preset_err, abs(b5_start - vset - h5))
  let preset_err = max(preset_err, abs(top_start - vset - h5 - htop))
end
let preset_err_mv = 1000*preset_err
echo "preset_err_mv = $&preset_err_mv"

* lowest vload of the run, after the source's 10 ns edge
meas tran vload_low_v min v(vload) from=20n to=$&tend

* output and efficiency over the last 0.5 us
meas tran vload_v avg v(vload) from=$&te0 to=$&tend
meas tran vout_v avg v(vout) from=$&te0 to=$&tend
meas tran eff_pct avg v(eff) from=$&te0 to=$&tend

* drift of vload over the window: mean of its last 0.1 us less that of its first
meas tran vload_first avg v(vload) from=$&te0 to=$&te1
meas tran vload_last avg v(vload) from=$&te9 to=$&tend
let vload_drift_mv = 1000*abs(vload_last - vload_first)
echo "vload_drift_mv = $&vload_drift_mv"

* The clamp gate can creep while vload looks still, so its drift is printed too.
meas tran gate_first avg v(xdut.xclamp.gate) from=$&te0 to=$&te1
meas tran gate_last avg v(xdut.xclamp.gate) from=$&te9 to=$&tend
let gate_drift_mv = 1000*(gate_last - gate_first)
echo "gate_drift_mv = $&gate_drift_mv"

* stage steps
meas tran step1_v avg v(xdut.xrect.n2) from=$&te0 to=$&tend
let d2 = v(xdut.xrect.n4) - v(xdut.xrect.n2)
let d3 = v(xdut.xrect.n6) - v(xdut.xrect.n4)
let d4 = v(vout) - v(xdut.xrect.n6)
meas tran step2_v avg d2 from=$&te0 to=$&tend
meas tran step3_v avg d3 from=$&te0 to=$&tend
meas tran step4_v avg d4 from=$&te0 to=$&tend

* bias above reference, and drift over the window
let o1 = v(xdut.b1)
let o2 = v(xdut.b2) - v(xdut.xrect.n2)
let o3 = v(xdut.b3) - v(xdut.xrect.n4)
let o4 = v(xdut.b4) - v(xdut.xrect.n6)
let o5 = v(xdut.b5) - v(vout)
meas tran bias1_v avg o1 from=$&te0 to=$&tend
meas tran bias2_v avg o2 from=$&te0 to=$&tend
meas tran bias3_v avg o3 from=$&te0 to=$&tend
meas tran bias4_v avg o4 from=$&te0 to=$&tend
meas tran bias5_v avg o5 from=$&te0 to=$&tend
let otop = v(xdut.xaux.top) - v(xdut.b5)
meas tran top_v avg otop from=$&te0 to=$&tend
meas tran b1e avg o1 from=$&te9 to=$&tend
meas tran b1s avg o1 from=$&te0 to=$&te1
meas tran b2e avg o2 from=$&te9 to=$&tend
meas tran b2s avg o2 from=$&te0 to=$&te1
meas tran b3e avg o3 from=$&te9 to=$&tend
meas tran b3s avg o3 from=$&te0 to=$&te1
meas tran b4e avg o4 from=$&te9 to=$&tend
meas tran b4s avg o4 from=$&te0 to=$&te1
meas tran b5e avg o5 from=$&te9 to=$&tend
meas tran b5s avg o5 from=$&te0 to=$&te1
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
meas tran n1hi max v(xdut.xrect.n1) from=$&te9 to=$&tend
meas tran n1lo min v(xdut.xrect.n1) from=$&te9 to=$&tend
let amp_n1_v = (n1hi - n1lo)/2
echo "amp_n1_v = $&amp_n1_v"
meas tran n3hi max v(xdut.xrect.n3) from=$&te9 to=$&tend
meas tran n3lo min v(xdut.xrect.n3) from=$&te9 to=$&tend
let amp_n3_v = (n3hi - n3lo)/2
echo "amp_n3_v = $&amp_n3_v"
meas tran n5hi max v(xdut.xrect.n5) from=$&te9 to=$&tend
meas tran n5lo min v(xdut.xrect.n5) from=$&te9 to=$&tend
let amp_n5_v = (n5hi - n5lo)/2
echo "amp_n5_v = $&amp_n5_v"
meas tran n7hi max v(xdut.xrect.n7) from=$&te9 to=$&tend
meas tran n7lo min v(xdut.xrect.n7) from=$&te9 to=$&tend
let amp_n7_v = (n7hi - n7lo)/2
echo "amp_n7_v = $&amp_n7_v"
meas tran g1hi max v(xdut.xrect.g1) from=$&te9 to=$&tend
meas tran g1lo min v(xdut.xrect.g1) from=$&te9 to=$&tend
let amp_g1_v = (g1hi - g1lo)/2
echo "amp_g1_v = $&amp_g1_v"
meas tran g3hi max v(xdut.xrect.g3) from=$&te9 to=$&tend
meas tran g3lo min v(xdut.xrect.g3) from=$&te9 to=$&tend
let amp_g3_v = (g3hi - g3lo)/2
echo "amp_g3_v = $&amp_g3_v"
meas tran g5hi max v(xdut.xrect.g5) from=$&te9 to=$&tend
meas tran g5lo min v(xdut.xrect.g5) from=$&te9 to=$&tend
let amp_g5_v = (g5hi - g5lo)/2
echo "amp_g5_v = $&amp_g5_v"
meas tran g7hi max v(xdut.xrect.g7) from=$&te9 to=$&tend
meas tran g7lo min v(xdut.xrect.g7) from=$&te9 to=$&tend
let amp_g7_v = (g7hi - g7lo)/2
echo "amp_g7_v = $&amp_g7_v"

* replica currents through their limits
meas tran irref avg i(vrref) from=$&te0 to=$&tend
let rlim = -1/irref
let rd1 = v(xdut.b1) - v(xdut.xrect.l1)
meas tran rv1 avg rd1 from=$&te0 to=$&tend
let irep1_na = 1e9*rv1/rlim
echo "irep1_na = $&irep1_na"
let rd2 = v(xdut.b2) - v(xdut.xrect.l2)
meas tran rv2 avg rd2 from=$&te0 to=$&tend
let irep2_na = 1e9*rv2/rlim
echo "irep2_na = $&irep2_na"
let rd3 = v(xdut.b3) - v(xdut.xrect.l3)
meas tran rv3 avg rd3 from=$&te0 to=$&tend
let irep3_na = 1e9*rv3/rlim
echo "irep3_na = $&irep3_na"
let rd4 = v(xdut.b4) - v(xdut.xrect.l4)
meas tran rv4 avg rd4 from=$&te0 to=$&tend
let irep4_na = 1e9*rv4/rlim
echo "irep4_na = $&irep4_na"
let rd5 = v(xdut.b5) - v(xdut.xrect.l5)
meas tran rv5 avg rd5 from=$&te0 to=$&tend
let irep5_na = 1e9*rv5/rlim
echo "irep5_na = $&irep5_na"

* reverse current of each odd transistor at its window's gate and DC node, 1 V across
meas tran revg1 avg v(xdut.xrect.g1) from=$&te0 to=$&tend
meas tran revg2 avg v(xdut.xrect.g3) from=$&te0 to=$&tend
meas tran revg3 avg v(xdut.xrect.g5) from=$&te0 to=$&tend
meas tran revg4 avg v(xdut.xrect.g7) from=$&te0 to=$&tend
let revd1 = 0
let revd2 = step1_v
meas tran revd3 avg v(xdut.xrect.n4) from=$&te0 to=$&tend
meas tran revd4 avg v(xdut.xrect.n6) from=$&te0 to=$&tend
let revs1 = revd1 + 1
let revs2 = revd2 + 1
let revs3 = revd3 + 1
let revs4 = revd4 + 1
alter vrevd1 dc = $&revd1
alter vrevg1 dc = $&revg1
alter vrevs1 dc = $&revs1
alter vrevd2 dc = $&revd2
alter vrevg2 dc = $&revg2
alter vrevs2 dc = $&revs2
alter vrevd3 dc = $&revd3
alter vrevg3 dc = $&revg3
alter vrevs3 dc = $&revs3
alter vrevd4 dc = $&revd4
alter vrevg4 dc = $&revg4
alter vrevs4 dc = $&revs4
* the settling loop's last stop condition reads time, which the op has not
delete all
set tranplot = $curplot
op
let irev1_ua = -1e6*i(vrevs1)
let irev2_ua = -1e6*i(vrevs2)
let irev3_ua = -1e6*i(vrevs3)
let irev4_ua = -1e6*i(vrevs4)
let irev_max_ua = max(max(irev1_ua, irev2_ua), max(irev3_ua, irev4_ua))
echo "irev1_ua = $&irev1_ua"
echo "irev2_ua = $&irev2_ua"
echo "irev3_ua = $&irev3_ua"
echo "irev4_ua = $&irev4_ua"
echo "irev_max_ua = $&irev_max_ua"
setplot $tranplot

rusage time
.endc
.end
