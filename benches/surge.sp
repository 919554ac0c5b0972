ALLUR surge: +10 dBm onto an empty store, or as a step from -8 dBm
.include cells/allur.sp
.include benches/rf_source.sp

.param range18 = 0
* from_dbm below -50 means an empty store at t = 0; otherwise the -8 dBm state settles
* for 0.5 us before the step
.param empty = {from_dbm < -50 ? 1 : 0}
.param p0 = {empty ? 10 : from_dbm}
.param t0 = {empty ? 1 : tedge + 0.5u}
.param vpre = {empty ? 0 : 1.08}

xsrc rfm 0 rf_source pin_dbm={p0} tedge={tedge} pin2_dbm=10 tstep={t0}
vsense rfm rf 0
xdut rf 0 gnds vout vload pg range18 vref ibias allur
vgnds gnds 0 0
vvref vref 0 {vref}
iibias 0 ibias {ibias}
xstore vout 0 cap_cmim w=81.6u l=81.6u
cpad vload 0 1p
rr18 range18 vout {1 + (1-range18)*1e12}
rr12 range18 0 {1 + range18*1e12}
* the run ends 1 us after the last edge
.csparam tend = {empty ? tedge + 1u : t0 + tedge + 1u}

* Step case: vout is held at vpre for the first 0.4 us while the -8 dBm state builds up, as
* in the clamp bench, and the transient starts from an operating point. The empty case starts
* from the operating point with no power, every node at 0 V.
vhctl hctl 0 pwl(0 {1 - empty} 0.4u {1 - empty} 0.41u 0)
vhold vhv 0 {vpre}
shv vout vhv hctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e13

.options method=gear reltol=1e-4 rshunt=1e12
.control
tran 25p $&tend 0 25p
meas tran vout_peak_v max v(vout)
set filetype=binary
write surge.raw

rusage time
.endc
.end
