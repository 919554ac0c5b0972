ALLUR power drop from +10 dBm to -8 dBm with the load on
.include cells/allur.sp
.include benches/rf_source.sp

.param range18 = 0
.param vclamp = {range18 > 0.5 ? 1.855 : 1.275}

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

.ic v(vout)={vclamp} v(vload)={vclamp} v(xdut.xrect.n2)={vclamp/4} v(xdut.xrect.n4)={vclamp/2} v(xdut.xrect.n6)={3*vclamp/4}
.ic v(xdut.xclamp.gate)=0.74

.options method=gear reltol=1e-4
.control
save v(vout) v(vload) v(pg) i(vgnds)
tran 25p 5u 0 25p
meas tran pg_min_v min v(pg) from=1u to=5u
meas tran vout_min_v min v(vout) from=1u to=5u
meas tran vload_min_v min v(vload) from=1u to=5u
meas tran vload_end_v avg v(vload) from=4.5u to=5u
.endc
.end
