ALLUR store and chain presets, under uic or from an operating point
.include cells/allur.sp
.include benches/rf_source.sp

* use_uic = 1 is the steady bench as it was: .ic on the outer nodes and a transient from uic,
* where each cap_cmim's inner plate starts at 0 V behind its 55 mohm. use_uic = 0 holds the
* store and chain during an operating point, as the steady, clamp and drop benches now do.
.param use_uic = 0
.csparam use_uic = {use_uic}
.param vset = 1.08
.param pin_dbm = -8

xsrc rfm 0 rf_source pin_dbm={pin_dbm} tedge=10n
vsense rfm rf 0
xdut rf 0 gnds vout vload pg 0 vref ibias allur
vgnds gnds 0 0
vvref vref 0 {vref}
iibias 0 ibias {ibias}
xstore vout 0 cap_cmim w=81.6u l=81.6u
xload vload 0 rload iload=10u

.if (use_uic > 0.5)
.ic v(vout)={vset} v(vload)={vset} v(xdut.xrect.n2)={vset/4} v(xdut.xrect.n4)={vset/2} v(xdut.xrect.n6)={3*vset/4}
.ic v(xdut.b1)=0 v(xdut.b2)=0 v(xdut.b3)=0 v(xdut.b4)=0 v(xdut.b5)=0
.options method=gear reltol=1e-4
.else
.ic v(vout)={vset} v(xdut.xrect.n2)={vset/4} v(xdut.xrect.n4)={vset/2} v(xdut.xrect.n6)={3*vset/4}
.options method=gear reltol=1e-4 rshunt=1e11
.endif
.control
save v(vout) v(xdut.xrect.n2) v(xdut.xrect.n4) v(xdut.xrect.n6)
if use_uic > 0.5
  tran 25p 2n 0 25p uic
else
  tran 25p 2n 0 25p
end
meas tran vout_1ps_v find v(vout) at=1p
meas tran vout_2ns_v find v(vout) at=2n
meas tran n2_2ns_v find v(xdut.xrect.n2) at=2n
meas tran n4_2ns_v find v(xdut.xrect.n4) at=2n
meas tran n6_2ns_v find v(xdut.xrect.n6) at=2n

rusage time
.endc
.end
