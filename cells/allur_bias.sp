* Bias: 50 nA reference into nbias, mirrored into pbias
.subckt allur_bias vout ibias gnd nbias pbias

* reference diode, thick oxide so every mirror on nbias matches it
XMREF ibias ibias gnd gnd sg13_hv_nmos w=2u l=4u $ long, so its 50 nA copies match
* pin to the bias line, short
XRF ibias nbias gnd rhigh w=0.5u l=2u $ about 5 kohm, no filtering

* start-up kick
* The 50 nA reference alone needs microseconds to charge the mirror gates on nbias (about
* 0.3 pF), so 216 fF from vout charges them while vout rises and the diode takes the rest.
XCK vout ibias cap_cmim w=12u l=12u $ 216 fF

* pbias branch, 50 nA
XMN pbias nbias gnd gnd sg13_hv_nmos w=2u l=4u $ matches XMREF, 50 nA
XMP pbias pbias vout vout sg13_hv_pmos w=2u l=4u $ long PMOS diode, the tails copy it
.ends allur_bias
