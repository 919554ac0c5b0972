ALLUR rectifier alone, threshold-compensated or with plain diode-connected transistors
.include cells/allur_rect.sp
.include cells/allur_aux.sp
.include benches/rf_source.sp

* plain = 0: allur_rect biased by allur_aux, as in the product
* plain = 1: the same chain with each gate on its own drain, no bias chain
.param plain = 0
.param pav = {1e-3*pwr(10, pin_dbm/10)}

* Each chain has its own match, solved by tools/lmatch.py from the pin's parallel R and C that
* tools/impedance.py read at -8 dBm, tt, 10 uA behind the match before it, until it moved by
* under 1%. Compensated: 2512 ohm and 0.232 pF behind 55.36 nH and 0.3243 pF. Plain: 6063 ohm
* and 0.0705 pF behind 80.56 nH and 0.3154 pF. Behind the product's match (51.2 nH, 0.233 pF)
* the plain pin read 186 kohm and 0.074 pF and took 0.4% of the available power.
.param lmatch = {plain > 0.5 ? 80.56n : 55.36n}
.param cmatch = {plain > 0.5 ? 0.3154p : 0.3243p}

* start values and run length
.param vset = {plain > 0.5 ? 0.4 : 1.45}
.csparam vset = {vset}
.csparam tmin = 2.5u
.csparam tmax = 10u

xsrc rfm 0 sheet_source pin_dbm={pin_dbm} lmatch={lmatch} cmatch={cmatch}
vsense rfm rf 0
.if (plain > 0.5)
xrect rf 0 vout plain_rect
.else
xrect rf 0 vout b1 b2 b3 b4 b5 allur_rect
xaux rf 0 vout b1 b2 b3 b4 b5 allur_aux
.endif
xstore vout 0 cap_cmim w=81.6u l=81.6u
xload vout 0 rload iload={iload}

beff eff 0 v = {100*iload/pav}*v(vout)*v(vout)

* source and match of benches/rf_source.sp with the match as parameters
.subckt sheet_source rf gnd pin_dbm=-8 lmatch=51.2n cmatch=0.233p
.param freq = 900e6
.param amp = {sqrt(400*1e-3*pwr(10, pin_dbm/10))}
bsrc open gnd v = {amp}*min(1, time/10n)*sin(2*pi*{freq}*time)
rsrc open a 50
lm a b {lmatch}
rlm b rf {2*3.14159265*freq*lmatch/30}
cm rf gnd {cmatch}
.ends sheet_source

* allur_rect's transistors, pumps and storage, each gate on its drain
.subckt plain_rect rf gnd vout
XCP1 rf n1 cap_cmim w=20u l=20u
XCP3 rf n3 cap_cmim w=20u l=20u
XCP5 rf n5 cap_cmim w=20u l=20u
XCP7 rf n7 cap_cmim w=20u l=20u
XCS2 n2 gnd cap_cmim w=28.3u l=28.3u
XCS4 n4 gnd cap_cmim w=28.3u l=28.3u
XCS6 n6 gnd cap_cmim w=28.3u l=28.3u
XD1 gnd gnd n1 gnd sg13_hv_nmos w=10u l=0.45u
XD2 n1 n1 n2 gnd sg13_hv_nmos w=10u l=0.45u
XD3 n2 n2 n3 gnd sg13_hv_nmos w=10u l=0.45u
XD4 n3 n3 n4 gnd sg13_hv_nmos w=10u l=0.45u
XD5 n4 n4 n5 gnd sg13_hv_nmos w=10u l=0.45u
XD6 n5 n5 n6 gnd sg13_hv_nmos w=10u l=0.45u
XD7 n6 n6 n7 gnd sg13_hv_nmos w=10u l=0.45u
XD8 n7 n7 vout gnd sg13_hv_nmos w=10u l=0.45u
.ends plain_rect

* store and main chain preset at the operating point, as in the steady bench
.ic v(vout)={vset} v(xrect.n2)={vset/4} v(xrect.n4)={vset/2} v(xrect.n6)={3*vset/4}

.options method=gear reltol=1e-4 rshunt=1e11
.control
save v(vout) v(eff) v(rf) i(vsense) v(xrect.n2) v(xrect.n4) v(xrect.n6)

* settling loop of the steady bench, on vout alone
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
  meas tran settle_a avg v(vout) from=$&te0 to=$&te1
  meas tran settle_b avg v(vout) from=$&te9 to=$&tend
  let busy = 1000*abs(settle_b - settle_a) gt 3 and tend lt tmax - 0.25u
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
meas tran vout_start_v find v(vout) at=1n
meas tran n2_start find v(xrect.n2) at=1n
meas tran n4_start find v(xrect.n4) at=1n
meas tran n6_start find v(xrect.n6) at=1n
let preset_err = abs(vout_start_v - vset)
let preset_err = max(preset_err, abs(n2_start - vset/4))
let preset_err = max(preset_err, abs(n4_start - vset/2))
let preset_err = max(preset_err, abs(n6_start - 3*vset/4))
let preset_err_mv = 1000*preset_err
echo "preset_err_mv = $&preset_err_mv"

* output and efficiency over the last 0.5 us
meas tran vout_v avg v(vout) from=$&te0 to=$&tend
meas tran eff_pct avg v(eff) from=$&te0 to=$&tend
meas tran vout_first avg v(vout) from=$&te0 to=$&te1
meas tran vout_last avg v(vout) from=$&te9 to=$&tend
let vout_drift_mv = 1000*abs(vout_last - vout_first)
echo "vout_drift_mv = $&vout_drift_mv"

* rf pin over the last 20 periods, for tools/impedance.py
let tw0 = tend - 20/900e6
let nt = length(time)
let first = floor(nt - mean(time ge tw0)*nt + 0.5)
let last = nt - 1
let tw = time[first, last]
let vw = v(rf)[first, last]
let iw = i(vsense)[first, last]
setscale tw
settype time tw
wrdata rf_window.txt vw iw

rusage time
.endc
.end
