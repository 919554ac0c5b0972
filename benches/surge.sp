ALLUR surge: +10 dBm onto an empty store, or as a step from -8 dBm
.include cells/allur.sp
.include benches/rf_source.sp

.param range18 = 0

* from_dbm below -50 means an empty store at t = 0; otherwise -8 dBm comes up over 10 ns and
* runs for 1 us, long enough for the bias nodes to build up, before the surge edge
.param empty = {from_dbm < -50 ? 1 : 0}
.param p0 = {empty ? 10 : from_dbm}
.param tedge0 = {empty ? tedge : 10n}
.param t0 = {empty ? 0 : 10n + 1u}
* the surge edge under its own name: inside the source's instance line, tedge would name the
* source's own parameter (10 ns) instead of this run's
.param tsurge = {tedge}
.param vpre = {empty ? 0 : 1.25}
.csparam vpre = {vpre}
.csparam t0 = {t0}

xsrc rfm 0 rf_source pin_dbm={p0} tedge={tedge0} pin2_dbm=10 tstep={empty ? 1 : t0} tedge2={tsurge}
vsense rfm rf 0
xdut rf 0 gnds vout vload pg range18 vref ibias allur
vgnds gnds 0 0
vvref vref 0 {vref}
iibias 0 ibias {ibias}
xstore vout 0 cap_cmim w=81.6u l=81.6u
cpad vload 0 1p
rr18 range18 vout {1 + (1-range18)*1e12}
rr12 range18 0 {1 + range18*1e12}
* the run ends 0.4 us after the surge edge: the clamp has caught vout by then and the peak
* is past (runs/surge)
.csparam tend = {t0 + tedge + 0.4u}

* Presets for the step case: store and main chain only, as in the steady bench, 2% under the
* 1.2 V range's clamp level so the shunt gate starts off. The empty case presets them to 0 V,
* their state with no power.
.ic v(vout)={vpre} v(xdut.xrect.n2)={vpre/4} v(xdut.xrect.n4)={vpre/2} v(xdut.xrect.n6)={3*vpre/4}

.options method=gear reltol=1e-4 rshunt=1e11
.control
* presets after 1 ns, from a 2 ns run of the same operating point
tran 25p 2n 0 25p
meas tran vout_start_v find v(vout) at=1n
meas tran n2_start find v(xdut.xrect.n2) at=1n
meas tran n4_start find v(xdut.xrect.n4) at=1n
meas tran n6_start find v(xdut.xrect.n6) at=1n
let preset_err = abs(vout_start_v - vpre)
let preset_err = max(preset_err, abs(n2_start - vpre/4))
let preset_err = max(preset_err, abs(n4_start - vpre/2))
let preset_err = max(preset_err, abs(n6_start - 3*vpre/4))
let preset_err_mv = 1000*preset_err
echo "preset_err_mv = $&preset_err_mv"

* main run, every node kept from the surge edge on, for tools/devstress.py
tran 25p $&tend $&t0 25p
meas tran vout_peak_v max v(vout)
set filetype=binary
write surge.raw

rusage time
.endc
.end
