* Bias: 50 nA reference into nbias, mirrored into pbias
.subckt allur_bias vout ibias gnd nbias pbias

* reference diode, thick oxide so every mirror on nbias matches it
XMREF ibias ibias gnd gnd sg13_hv_nmos w=2u l=4u
* gate filter, 40 ns, fast enough for power-good timing
XRF ibias nbias gnd rhigh w=0.5u l=60u
XCF nbias gnd cap_cmim w=10u l=10u

* pbias branch, 50 nA
XMN pbias nbias gnd gnd sg13_hv_nmos w=2u l=4u
XMP pbias pbias vout vout sg13_hv_pmos w=2u l=4u
.ends allur_bias
