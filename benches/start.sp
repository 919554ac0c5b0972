ALLUR start-up from an empty store
.include cells/allur.sp
.include benches/rf_source.sp

xsrc rfm 0 rf_source pin_dbm={pin_dbm} tedge=10n
vsense rfm rf 0
xdut rf 0 gnds vout vload pg 0 vref ibias allur
vgnds gnds 0 0
vvref vref 0 {vref}
iibias 0 ibias {ibias}
xstore vout 0 cap_cmim w=81.6u l=81.6u
xload vload 0 rload iload=10u

.options method=gear reltol=1e-4
.control
save v(vout) v(vload) v(pg) v(rf)
tran 25p 4u 0 25p uic

* power-good: first rise of pg above vout/2
let pgx = v(pg) - 0.5*v(vout)
meas tran tpg when pgx=0 rise=1 td=20n
let tpg_us = tpg*1e6
echo "tpg_us = $&tpg_us"

* overshoot over the whole run, against the 1.2 V range's clamp limit
meas tran vout_max_v max v(vout)

* held output, last 0.5 us
meas tran vload_v avg v(vload) from=3.5u to=4u
meas tran vload_min_v min v(vload) from=3.5u to=4u
meas tran vout_v avg v(vout) from=3.5u to=4u

* The hold figure counts only once vload has stopped moving: its drift is the mean of the
* window's last 0.1 us less that of its first 0.1 us.
meas tran vload_first avg v(vload) from=3.5u to=3.6u
meas tran vload_last avg v(vload) from=3.9u to=4u
let vload_drift_mv = 1000*abs(vload_last - vload_first)
echo "vload_drift_mv = $&vload_drift_mv"

wrdata start_wave.txt v(vout) v(vload) v(pg)

rusage time
.endc
.end
