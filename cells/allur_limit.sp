* RF limiter: detuning capacitor switched by an amplitude detector and by the clamp's shunt current
.subckt allur_limit rf gnd vout vref nbias det

* detuner
* The switch closes 2.5 pF onto the pin and detunes the match. Open, y rectifies itself up to
* about the pin amplitude through the drain junction and costs only that junction's capacitance.
XCD rf y cap_cmim w=41u l=41u $ 2.5 pF, 70 ohm at 900 MHz, so the closed switch can hold the pin low at +10 dBm
XMS y det gnd gnd sg13_hv_nmos w=200u l=0.45u ng=10 $ 50 ohm at 1.0 V of gate, ten fingers for a small drain

* divider, x = vref + k rf
XC1 rf x cap_cmim w=12.9u l=12.9u $ 250 fF
XC2 x gnd cap_cmim w=7.3u l=7.3u $ 80 fF, k = 0.73 with the detector gates
XRX vref x gnd rhigh w=0.5u l=84u $ 250 kohm, 60 mV of offset at the 0.25 uA the detector returns

* detector, copies of the bias diode
* Each copy carries 50 nA at the peak where x reaches gnd, that is where k times the negative
* peak of rf reaches vref. Four copies give microamps 0.1 V further on.
XMD1 pd nbias x gnd sg13_hv_nmos w=2u l=4u $ bias diode geometry
XMD2 pd nbias x gnd sg13_hv_nmos w=2u l=4u
XMD3 pd nbias x gnd sg13_hv_nmos w=2u l=4u
XMD4 pd nbias x gnd sg13_hv_nmos w=2u l=4u

* driver
* Two inputs close the switch: the detector's current, mirrored 16 times, and the clamp's copy of
* its shunt current, which comes in on det. The detector acts within tens of nanoseconds of a
* surge; the shunt copy holds the current into the clamp level in steady state, in both ranges.
XP1 pd pd vout vout sg13_hv_pmos w=1u l=0.5u $ mirror diode
XP2 det pd vout vout sg13_hv_pmos w=16u l=0.5u $ 16 times the detector current
XRD det gnd gnd rhigh w=0.5u l=135u $ 400 kohm, opens the switch in about 100 ns when the power drops

* wire loads, estimated until the limiter is drawn
* y and det run along the 200 um switch, about 100 um each
cw_y y gnd 10f
cw_det det gnd 10f
.ends allur_limit
