* Auxiliary chain: small self-compensated Dickson that charges b1 to b5
.subckt allur_aux rf gnd vout b1 b2 b3 b4 b5

* pump capacitors
XCP1 rf r1 cap_cmim w=4.5u l=4.5u $ 30 fF, twice the node parasitics
XCP2 rf r2 cap_cmim w=4.5u l=4.5u $ 30 fF
XCP3 rf r3 cap_cmim w=5.5u l=5.5u $ 45 fF, upper stages work against body effect
XCP4 rf r4 cap_cmim w=5.5u l=5.5u $ 45 fF
XCP5 rf r5 cap_cmim w=5.5u l=5.5u $ 45 fF
XCP6 rf r6 cap_cmim w=5.5u l=5.5u $ 45 fF

* diodes
* Thin oxide, so the chain starts from 0 V at -8 dBm, slow_cold. Thick-oxide diodes
* here leave vout at 0.44 V in that case.
XA1 gnd h1 r1 gnd sg13_lv_nmos w=0.5u l=0.5u $ small, keeps r1 parasitics low
XA2 r1 k1 c1 gnd sg13_lv_nmos w=0.5u l=0.5u $ same as A1
XA3 c1 h2 r2 gnd sg13_lv_nmos w=0.5u l=0.5u $ same as A1
XA4 r2 k2 b2 gnd sg13_lv_nmos w=0.5u l=0.5u $ same as A1
XA5 b2 h3 r3 gnd sg13_lv_nmos w=0.5u l=0.5u $ same as A1
XA6 r3 k3 b3 gnd sg13_lv_nmos w=0.5u l=0.5u $ same as A1
XA7 b3 h4 r4 gnd sg13_lv_nmos w=0.5u l=0.5u $ same as A1
XA8 r4 k4 b4 gnd sg13_lv_nmos w=0.5u l=0.5u $ same as A1
XA9 b4 h5 r5 gnd sg13_lv_nmos w=0.5u l=0.5u $ same as A1
XA10 r5 k5 b5 gnd sg13_lv_nmos w=0.5u l=0.5u $ same as A1
XA11 b5 h6 r6 gnd sg13_lv_nmos w=0.5u l=0.5u $ same as A1
XA12 r6 k6 top gnd sg13_lv_nmos w=0.5u l=0.5u $ same as A1

* top stage feeds only gates, clamped one thin-oxide threshold above b5
XCT top gnd cap_cmim w=3.65u l=3.65u $ 20 fF
XMT top top b5 gnd sg13_lv_nmos w=0.5u l=2u $ long, weak clamp

* odd gates from the stage output
XRH1 c1 h1 gnd rhigh w=0.5u l=184u $ 500 kohm, 9 ns with XCH1
XCH1 h1 gnd cap_cmim w=3.2u l=3.2u $ 15 fF to the anode
XRH2 b2 h2 gnd rhigh w=0.5u l=184u $ 500 kohm
XCH2 h2 c1 cap_cmim w=3.2u l=3.2u $ 15 fF
XRH3 b3 h3 gnd rhigh w=0.5u l=184u $ 500 kohm
XCH3 h3 b2 cap_cmim w=3.2u l=3.2u $ 15 fF
XRH4 b4 h4 gnd rhigh w=0.5u l=184u $ 500 kohm
XCH4 h4 b3 cap_cmim w=3.2u l=3.2u $ 15 fF
XRH5 b5 h5 gnd rhigh w=0.5u l=184u $ 500 kohm
XCH5 h5 b4 cap_cmim w=3.2u l=3.2u $ 15 fF
XRH6 top h6 gnd rhigh w=0.5u l=184u $ 500 kohm
XCH6 h6 b5 cap_cmim w=3.2u l=3.2u $ 15 fF

* even gates from the next stage up, RF from the anode
XRK1 b2 k1 gnd rhigh w=0.5u l=184u $ 500 kohm
XCK1 r1 k1 cap_cmim w=3.2u l=3.2u $ 15 fF, about 5x the gate
XRK2 b3 k2 gnd rhigh w=0.5u l=184u $ 500 kohm
XCK2 r2 k2 cap_cmim w=3.2u l=3.2u $ 15 fF
XRK3 b4 k3 gnd rhigh w=0.5u l=184u $ 500 kohm
XCK3 r3 k3 cap_cmim w=3.2u l=3.2u $ 15 fF
XRK4 b5 k4 gnd rhigh w=0.5u l=184u $ 500 kohm
XCK4 r4 k4 cap_cmim w=3.2u l=3.2u $ 15 fF
XRK5 top k5 gnd rhigh w=0.5u l=184u $ 500 kohm
XCK5 r5 k5 cap_cmim w=3.2u l=3.2u $ 15 fF
XRK6 top k6 gnd rhigh w=0.5u l=184u $ 500 kohm
XCK6 r6 k6 cap_cmim w=3.2u l=3.2u $ 15 fF

* b1 from the first stage. At low power c1 lifts b1 above one replica VGS. At +10 dBm in the
* 1.8 V range the limiter holds c1 near 0.40 V while the main chain's ladder from b2 (RA2 and
* RB2, 1.2 Mohm) pushes about n2 / 1.2 Mohm into b1, and c1 then takes part of it back from
* the first replica: 1.2 Mohm left 292 nA in it at fast_hot, 300 kohm 219 nA (clamp bench)
XRX1 c1 b1 gnd rhigh w=0.5u l=110u $ 300 kohm

* wire loads
* rf along the five pump capacitors, about 50 um
CW_RF rf gnd 5f
.ends allur_aux
