ALLUR rectifier alone: DC output into 100 kohm from a preset store
.include cells/allur_rect.sp
.include cells/allur_aux.sp
.include benches/rf_source.sp

* Start values near the settled state at slow_cold, the slowest corner, where the top
* auxiliary stage charges for tens of microseconds: the heights at the end of a 12 us run from
* lower presets (vout 1.6645 V, still rising 0.2 mV/us). From these a 12 us run ends at 1.6945 V,
* rising 0.07 mV/us, where the bench's window reads 1.693 V (runs/match). The operating point
* holds them, then lets go.
.param vset = 1.66
.param n2set = 0.40 n4set = 0.79 n6set = 1.28
.param b1set = 0.57 b2set = 0.95 b3set = 1.49 b4set = 2.07 b5set = 2.35 topset = 2.54

* The rectifier alone has a match of its own. Its pin lacks the limiter's and the wiring's
* 0.18 pF, so behind the product's match (59.14 nH, 52.2 fF) it reads 3310 ohm and 0.287 pF
* and is detuned. Solved for this pin at -8 dBm, tt, 10 uA, the match moves under 0.2% in its
* third round: 2495 ohm and 0.2915 pF, 55.16 nH and 0.2661 pF (runs/match).
xsrc rfm 0 rf_source pin_dbm={pin_dbm} tedge=10n lmatch=55.16n cmatch=0.2661p
vsense rfm rf 0
xrect rf 0 vout b1 b2 b3 b4 b5 allur_rect
xaux rf 0 vout b1 b2 b3 b4 b5 allur_aux
xstore vout 0 cap_cmim w=81.6u l=81.6u
xload vout 0 rload iload=10u

.ic v(vout)={vset} v(xrect.n2)={n2set} v(xrect.n4)={n4set} v(xrect.n6)={n6set}
.ic v(b1)={b1set} v(b2)={b2set} v(b3)={b3set} v(b4)={b4set} v(b5)={b5set} v(xaux.top)={topset}
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(vout)
tran 25p 3u

* the preset must hold through the operating point
meas tran start_v avg v(vout) from=0 to=2n
meas tran vout_v avg v(vout) from=2.5u to=3u
meas tran first avg v(vout) from=2.5u to=2.6u
meas tran last avg v(vout) from=2.9u to=3u
let drift_mv = 1000*abs(last - first)
echo "drift_mv = $&drift_mv"

rusage time
.endc
.end
