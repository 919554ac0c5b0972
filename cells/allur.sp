* ALLUR top level
.subckt allur rf gnd gnds vout vload pg range18 vref ibias
xrect rf gnd vout b1 b2 b3 b4 b5 allur_rect
xaux rf gnd vout b1 b2 b3 b4 b5 allur_aux
xclamp vout gnd gnds t12 t18 range18 vref nbias pbias hys det allur_clamp
xpower vout gnd t12 t18 vref ibias nbias pbias pg vload hys allur_power_good
xlim rf gnd vout vref nbias det allur_limit

* wire loads, estimated until the top is drawn
* vout runs along all six blocks, about 400 um of wide metal
cw_vout vout gnd 60f
* rf spine to both chains and the limiter, about 300 um of top metal
cw_rf rf gnd 30f
* b1..b5 from the aux chain to the rectifier tiles, about 150 um each
cw_b1 b1 gnd 10f
cw_b2 b2 gnd 10f
cw_b3 b3 gnd 10f
cw_b4 b4 gnd 10f
cw_b5 b5 gnd 10f
.ends allur

* Power-good path: divider, detector, load switch and bias. The pg and idle benches use this
* subcircuit too, so that they test the top's own wiring of these four blocks.
.subckt allur_power_good vout gnd t12 t18 vref ibias nbias pbias pg vload hys
xdiv vout gnd tap t12 t18 hys allur_divider
xpgdet vout gnd tap vref nbias pg allur_pgdet
xsw vout gnd pg vload hys allur_switch
xbias vout ibias gnd nbias pbias pg allur_bias

* wire loads, estimated until the top is drawn
* pg and hys cross to the switch and divider
cw_pg pg gnd 8f
cw_hys hys gnd 8f
.ends allur_power_good
