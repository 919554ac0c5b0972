* Power-good comparator on the detector tap
.subckt allur_pgdet vout gnd tap vref nbias pg

* tail, 250 nA from nbias
XMT1 tailc nbias gnd gnd sg13_hv_nmos w=2u l=4u $ matches the bias diode
XMT2 tailc nbias gnd gnd sg13_hv_nmos w=2u l=4u $ matches the bias diode
XMT3 tailc nbias gnd gnd sg13_hv_nmos w=2u l=4u $ matches the bias diode
XMT4 tailc nbias gnd gnd sg13_hv_nmos w=2u l=4u $ matches the bias diode
XMT5 tailc nbias gnd gnd sg13_hv_nmos w=2u l=4u $ matches the bias diode
* The tail runs through a thick device gated by vout, so it stays starved until
* vout can drive the thick devices on cout and pg. Without it M1 pulls cout down
* at 0.3 V to 0.6 V of vout and pg goes high.
XMTC tail vout tailc gnd sg13_hv_nmos w=10u l=0.45u $ wide, little headroom lost at 0.85 V

* input pair
XM1 cout tap tail gnd sg13_lv_nmos w=0.5u l=16u $ long, VGS >= 0.25 V at ff 85 C
XM2 mir vref tail gnd sg13_lv_nmos w=0.5u l=16u $ long, VGS >= 0.25 V at ff 85 C

* mirror loads
XM3 mir mir vout vout sg13_lv_pmos w=0.5u l=2u $ small gates for speed, VSG keeps M2 VGD < 1.65 V
XM4 y mir vout vout sg13_lv_pmos w=0.5u l=2u $ same as XM3

* The low level of cout sits near vref - VGS(M2) at every vout, so at 2.5 V a
* thin XM4 would see 2.2 V. This thick cascode with its gate on gnd holds y near
* one VSG above gnd instead.
XMC cout gnd y vout sg13_hv_pmos w=4u l=0.45u $ small, cout capacitance sets the delay

* output stage
XM5 pg cout vout vout sg13_hv_pmos w=6u l=0.45u $ beats the pull-down 5x at ss, -40 C
XM6 pg nbias gnd gnd sg13_hv_nmos w=0.5u l=4u $ about 12 nA pull-down
* holds pg down against the coupling through XM5 on a fast vout ramp
XCP pg gnd cap_cmim w=5u l=5u $ 37 fF

* Tap speed-up. The capacitive ratio is set just under 18/28, so a fast ramp
* cannot trip the comparator before the rising threshold.
XCT vout tap cap_cmim w=16u l=16u $ 384 fF
XCB tap gnd cap_cmim w=11u l=11u $ 182 fF, plus about 65 fF of gate and wiring
.ends allur_pgdet
