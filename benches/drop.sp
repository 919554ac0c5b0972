ALLUR power drop from +10 dBm to -8 dBm with the load on
.include cells/allur.sp
.include benches/rf_source.sp

.param range18 = 0

* store 2% under the clamp level, as in the clamp bench
.param vset = {range18 > 0.5 ? 1.765 : 1.25}
.csparam vset = {vset}

* +10 dBm for 2.5 us, then a 10 ns step down. In the 1.2 V range the clamp and the limiter ring
* for about 1 us after the +10 dBm edge and vout then creeps up to its level for about another
* 1.5 us: with the 20u chain it still rose 6 to 8 mV over the 0.4 us before a step at 2 us (tt
* and slow_cold), where the clamp bench settles by 2.5 us. In the 1.8 V range the store first
* sags while the limiter holds the pin and then overshoots 1.8 V, so vout is still above its
* level and falling at the step (its drift is printed). After the step vout dips and recovers
* in the 1.2 V range within about 0.3 us; in the 1.8 V range it falls towards the rectifier's
* own -8 dBm output, and its minimum is read once it falls less than 5 mV over the last 0.4 us.
.param tstep = 2.5u
.param tstop = {tstep + (range18 > 0.5 ? 2.5u : 1u)}
.csparam tstep = {tstep}
.csparam tpre = {tstep - 0.5u}
.csparam tpre1 = {tstep - 0.4u}
.csparam tpre9 = {tstep - 0.1u}
.csparam tstop = {tstop}
.csparam tw0 = {tstop - 0.5u}
.csparam tw1 = {tstop - 0.4u}
.csparam tw9 = {tstop - 0.1u}

xsrc rfm 0 rf_source pin_dbm=10 tedge=10n pin2_dbm=-8 tstep={tstep}
vsense rfm rf 0
xdut rf 0 gnds vout vload pg range18 vref ibias allur
vgnds gnds 0 0
vvref vref 0 {vref}
iibias 0 ibias {ibias}
xstore vout 0 cap_cmim w=81.6u l=81.6u
xload vload 0 rload iload=10u
rr18 range18 vout {1 + (1-range18)*1e12}
rr12 range18 0 {1 + range18*1e12}

* presets: store and main chain only, as in the steady bench
.ic v(vout)={vset} v(xdut.xrect.n2)={vset/4} v(xdut.xrect.n4)={vset/2} v(xdut.xrect.n6)={3*vset/4}

.options method=gear reltol=1e-4 rshunt=1e11
.control
save v(vout) v(vload) v(pg) i(vgnds) v(xdut.xclamp.gate) v(xdut.xrect.n2) v(xdut.xrect.n4) v(xdut.xrect.n6)
tran 25p $&tstop 0 25p

* presets after 1 ns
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

* state before the step: vout and its drift over the last 0.5 us at +10 dBm
meas tran vout_pre_v avg v(vout) from=$&tpre to=$&tstep
meas tran pre_first avg v(vout) from=$&tpre to=$&tpre1
meas tran pre_last avg v(vout) from=$&tpre9 to=$&tstep
let vout_pre_drift_mv = 1000*abs(pre_last - pre_first)
echo "vout_pre_drift_mv = $&vout_pre_drift_mv"

* after the step
meas tran pg_min_v min v(pg) from=$&tstep to=$&tstop
meas tran vout_min_v min v(vout) from=$&tstep to=$&tstop
meas tran vload_min_v min v(vload) from=$&tstep to=$&tstop

* end window: how much vout still falls over the last 0.4 us (a rise counts as none, since the
* minimum is then behind)
meas tran vload_end_v avg v(vload) from=$&tw0 to=$&tstop
meas tran end_first avg v(vout) from=$&tw0 to=$&tw1
meas tran end_last avg v(vout) from=$&tw9 to=$&tstop
let vout_fall_mv = 1000*max(0, end_first - end_last)
echo "vout_fall_mv = $&vout_fall_mv"

rusage time
.endc
.end
