ALLUR clamp at full power, no load
.include cells/allur.sp
.include benches/rf_source.sp

.param vclamp = {range18 > 0.5 ? 1.80 : 1.275}
* shunt current at +10 dBm and the clamp level, from the whole circuit with vout held (0.19 to 0.24 mA)
.param ipre = 0.2m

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

* Start-up hold. The clamp gate slews at tens of mV/us and its settled level moves by 0.25 V
* over the corners, so for the first 0.4 us we hold vout at the clamp level and the gate at
* the level a copy of the shunt needs for ipre at this corner, then let both go. The transient
* starts from an operating point with the hold closed, so the divider strings start settled
* (under uic they start at 0 V and take microseconds to charge).
vhctl hctl 0 pwl(0 1 0.4u 1 0.41u 0)
vhold vhv 0 {vclamp}
shv vout vhv hctl 0 swhold
shg xdut.xclamp.gate rg hctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e13
irep 0 rd {ipre}
xrep rd rg 0 0 sg13_hv_nmos w=1500u l=0.45u
brg rg 0 v = max(0, min(1.2, 0.6 + 4*(v(rd) - v(vhv))))

* 1 Tohm from every node to ground lets the operating point converge in gmin stepping (about 1 pA per node)
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(vout) i(vgnds) v(xdut.xclamp.gate)
tran 25p 2u 0 25p
meas tran vout_v max v(vout) from=1.5u to=2u
meas tran ish avg i(vgnds) from=1.5u to=2u
let ishunt_ma = ish*1000
echo "ishunt_ma = $&ishunt_ma"

rusage time
.endc
.end
