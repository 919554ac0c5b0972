ALLUR power drop from +10 dBm to -8 dBm with the load on
.include cells/allur.sp
.include benches/rf_source.sp

.param range18 = 0
.param vclamp = {range18 > 0.5 ? 1.80 : 1.275}
* shunt current at +10 dBm and the clamp level, from the whole circuit with vout held (0.19 to 0.24 mA),
* less the 10 uA load
.param ipre = 0.19m

xsrc rfm 0 rf_source pin_dbm=10 tedge=10n pin2_dbm=-8 tstep=1u
vsense rfm rf 0
xdut rf 0 gnds vout vload pg range18 vref ibias allur
vgnds gnds 0 0
vvref vref 0 {vref}
iibias 0 ibias {ibias}
xstore vout 0 cap_cmim w=81.6u l=81.6u
xload vload 0 rload iload=10u
rr18 range18 vout {1 + (1-range18)*1e12}
rr12 range18 0 {1 + range18*1e12}

* Start-up hold, as in the clamp bench: vout at the clamp level and the clamp gate at the
* level a copy of the shunt needs for ipre at this corner, released at 0.4 us.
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
save v(vout) v(vload) v(pg) i(vgnds) v(xdut.xclamp.gate)
tran 25p 5u 0 25p
meas tran pg_min_v min v(pg) from=1u to=5u
meas tran vout_min_v min v(vout) from=1u to=5u
meas tran vload_min_v min v(vload) from=1u to=5u
meas tran vload_end_v avg v(vload) from=4.5u to=5u

rusage time
.endc
.end
