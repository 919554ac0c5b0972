ALLUR clamp at full power, no load
.include cells/allur.sp
.include benches/rf_source.sp

.param vclamp = {range18 > 0.5 ? 1.855 : 1.275}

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

.ic v(vout)={vclamp} v(vload)={vclamp} v(xdut.xrect.n2)={vclamp/4} v(xdut.xrect.n4)={vclamp/2} v(xdut.xrect.n6)={3*vclamp/4}
* The clamp gate slews at about 10 mV/us, so it is preset near its settled level at tt
* (0.74 V; 0.84 V at slow_cold and 0.63 V at fast_hot) to settle inside the run.
.ic v(xdut.xclamp.gate)=0.74

.options method=gear reltol=1e-4
.control
save v(vout) i(vgnds) v(xdut.xclamp.gate)
tran 25p 2u 0 25p
meas tran vout_v max v(vout) from=1.5u to=2u
meas tran ish avg i(vgnds) from=1.5u to=2u
let ishunt_ma = ish*1000
echo "ishunt_ma = $&ishunt_ma"
.endc
.end
