ALLUR clamp at full power, no load
.include cells/allur.sp
.include benches/rf_source.sp

.param range18 = 0

* store 2% under the clamp level
* At the operating point the amplifier then holds the shunt gate off, which is its state with
* no power. At or above the level it would drive the gate to its top rail against the forced
* store, and the shunt would empty the store at t = 0.
.param vset = {range18 > 0.5 ? 1.765 : 1.25}
.csparam vset = {vset}
.csparam tmin = 2u
.csparam tmax = 5u
.csparam tkeep = 1.5u

xsrc rfm 0 rf_source pin_dbm={pin_dbm} tedge=10n
vsense rfm rf 0
xdut rf 0 gnds vout vload pg range18 vref ibias allur
vgnds gnds 0 0
vvref vref 0 {vref}
iibias 0 ibias {ibias}
xstore vout 0 cap_cmim w=81.6u l=81.6u
* range strap: to vout for 1.8 V, to gnd for 1.2 V
rr18 range18 vout {1 + (1-range18)*1e12}
rr12 range18 0 {1 + range18*1e12}
* the open load: switch output with its pad only
cpad vload 0 1p
* a copy of the replica current limit, to read its resistance at this corner
xrref rref 0 0 rhigh w=0.5u l=110u
vrref rref 0 1

* presets: store and main chain only, as in the steady bench
.ic v(vout)={vset} v(xdut.xrect.n2)={vset/4} v(xdut.xrect.n4)={vset/2} v(xdut.xrect.n6)={3*vset/4}

.options method=gear reltol=1e-4 rshunt=1e11
.control
* presets after 1 ns
* A 2 ns run from the same operating point, because the main run keeps only its window.
tran 25p 2n 0 25p
meas tran vout_start_v find v(vout) at=1n
meas tran n2_start find v(xdut.xrect.n2) at=1n
meas tran n4_start find v(xdut.xrect.n4) at=1n
meas tran n6_start find v(xdut.xrect.n6) at=1n
let preset_err = abs(vout_start_v - vset)
let preset_err = max(preset_err, abs(n2_start - vset/4))
let preset_err = max(preset_err, abs(n4_start - vset/2))
let preset_err = max(preset_err, abs(n6_start - 3*vset/4))
let preset_err_mv = 1000*preset_err
echo "preset_err_mv = $&preset_err_mv"

* main run, every node kept from 1.5 us on; tools/devstress.py reads the device voltages over
* the last 0.5 us, the settled window
* Run until v(vout) has settled: the run pauses at tmin, and goes on 0.5 us at a time while the
* drift of v(vout) over the last 0.4 us (mean of its last 0.1 us less that of the 0.1 us 0.4 us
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
tran 25p $&tmax $&tkeep 25p
let busy = 1
while busy > 0
  let te0 = tend - 0.5u
  let te1 = tend - 0.4u
  let te9 = tend - 0.1u
  let settle_a = 0
  let settle_b = 1
  let settle_c = 0
  let settle_d = 1
  meas tran settle_a avg v(vout) from=$&te0 to=$&te1
  meas tran settle_b avg v(vout) from=$&te9 to=$&tend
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
meas tran vout_v max v(vout) from=$&te0 to=$&tend
meas tran ish avg i(vgnds) from=$&te0 to=$&tend
let ishunt_ma = ish*1000
echo "ishunt_ma = $&ishunt_ma"

* Current that the circuit returns into the reference, mostly the limiter detector's through
* its divider resistor. The bench's ideal source sinks it, and on the chip the reference must.
meas tran ivref avg i(vvref) from=$&te0 to=$&tend
let vref_load_na = 1e9*abs(ivref)
echo "vref_load_na = $&vref_load_na"

* drift of vout over the window: mean of its last 0.1 us less that of its first
meas tran vout_first avg v(vout) from=$&te0 to=$&te1
meas tran vout_last avg v(vout) from=$&te9 to=$&tend
let vout_drift_mv = 1000*abs(vout_last - vout_first)
echo "vout_drift_mv = $&vout_drift_mv"

* replica currents through their limits
* In the 1.8 V range the even-gate ladder can return current through b1's replica.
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
let irep_max = max(abs(irep1_na), abs(irep2_na))
let irep_max = max(irep_max, abs(irep3_na))
let irep_max = max(irep_max, abs(irep4_na))
let irep_max_na = max(irep_max, abs(irep5_na))
echo "irep_max_na = $&irep_max_na"

set filetype=binary
write clamp.raw

rusage time
.endc
.end
