ALLUR start-up from an empty store
* The run starts from the operating point with the RF off and vref and ibias on, which is the
* chip's state before power arrives, so no uic and no presets.
.include cells/allur.sp
.include benches/rf_source.sp

xsrc rfm 0 rf_source pin_dbm={pin_dbm} tedge=10n
vsense rfm rf 0
xdut rf 0 gnds vout vload pg 0 vref ibias allur
vgnds gnds 0 0
vvref vref 0 {vref}
iibias 0 ibias {ibias}
xstore vout 0 cap_cmim w=81.6u l=81.6u
xload vload 0 rload iload=10u

.csparam tmin = 3u
.csparam tmax = 8u

.options method=gear reltol=1e-4
.control
save v(vout) v(vload) v(pg) v(rf) v(xdut.xclamp.gate)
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

* power-good: first rise of pg above vout/2
let pgx = v(pg) - 0.5*v(vout)
meas tran tpg when pgx=0 rise=1 td=20n
let tpg_us = tpg*1e6
echo "tpg_us = $&tpg_us"

* overshoot over the whole run, against the 1.2 V range's clamp limit
meas tran vout_max_v max v(vout)

* held output, last 0.5 us of the run
meas tran vload_v avg v(vload) from=$&te0 to=$&tend
meas tran vload_min_v min v(vload) from=$&te0 to=$&tend
meas tran vout_v avg v(vout) from=$&te0 to=$&tend

* The hold figure counts only once vload has stopped moving: its drift is the mean of the
* window's last 0.1 us less that of its first 0.1 us.
meas tran vload_first avg v(vload) from=$&te0 to=$&te1
meas tran vload_last avg v(vload) from=$&te9 to=$&tend
let vload_drift_mv = 1000*abs(vload_last - vload_first)
echo "vload_drift_mv = $&vload_drift_mv"

wrdata start_wave.txt v(vout) v(vload) v(pg)

rusage time
.endc
.end
