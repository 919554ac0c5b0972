* Bias: 50 nA reference into nbias, mirrored into pbias
.subckt allur_bias vout ibias gnd nbias pbias pg

* reference diode, thick oxide so every mirror on nbias matches it
XMREF ibias ibias gnd gnd sg13_hv_nmos w=2u l=4u $ long, so its 50 nA copies match
* pin to the bias line, short
XRF ibias nbias gnd rhigh w=0.5u l=2u $ about 5 kohm, no filtering

* start-up kick
* The 50 nA reference alone needs microseconds to charge the mirror gates on nbias (about
* 0.3 pF), so 216 fF from vout charges them while vout rises and the diode takes the rest.
* pg opens the switch, so that a falling vout later cannot pull the line down.
XCK vout kk cap_cmim w=12u l=12u $ 216 fF
XSK ibias pg kk vout sg13_hv_pmos w=2u l=0.45u $ well on vout, a well on kk would forward-bias into ibias once kk is reset
XRK kk pg gnd gnd sg13_hv_nmos w=0.5u l=4u $ weak reset of kk after power-good, never on the reference

* pbias branch, 50 nA
XMN pbias nbias gnd gnd sg13_hv_nmos w=2u l=4u $ matches XMREF, 50 nA
XMP pbias pbias vout vout sg13_hv_pmos w=2u l=4u $ long PMOS diode, the tails copy it
* The tail gates tie pbias to vout, so on a vout ramp the line would sit near vout and the
* 50 nA branch would take microseconds to pull it down. This capacitor holds the line low
* instead, and the diode then pulls it up to its level in nanoseconds.
XCP pbias gnd cap_cmim w=11.5u l=11.5u $ 200 fF, twice the gates on the line
.ends allur_bias
