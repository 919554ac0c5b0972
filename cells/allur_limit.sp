* RF limiter: detuning capacitor switched by a vref-referenced amplitude detector
.subckt allur_limit rf gnd vout vref nbias range18

* detuner
* The switch closes 1.5 pF onto the pin and detunes the match. Open, y rectifies itself up to
* about the pin amplitude through the drain junction and costs only that junction's capacitance.
XCD rf y cap_cmim w=32u l=32u $ 1.5 pF, 120 ohm at 900 MHz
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
XP1 pd pd vout vout sg13_hv_pmos w=0.5u l=0.5u $ mirror diode, half of it in the 1.8 V range
XP1B pd pd ps vout sg13_hv_pmos w=0.5u l=0.5u $ the other half in the 1.2 V range
XP1S ps range18 vout vout sg13_hv_pmos w=2u l=0.45u $ on while range18 is at gnd
XP2 det pd vout vout sg13_hv_pmos w=16u l=0.5u $ 16 (1.2 V range) or 32 times the detector current
XRD det dr gnd rhigh w=0.5u l=135u $ 400 kohm, opens the switch in about 100 ns when the power drops
XRDE dr gnd gnd rhigh w=0.5u l=67.5u $ 200 kohm more in the 1.8 V range
XMDE dr nr gnd gnd sg13_hv_nmos w=2u l=0.45u $ under 10 kohm against 200 kohm
XIP nr range18 vout vout sg13_hv_pmos w=1u l=0.45u $ static inverter on the strap, no current
XIN nr range18 gnd gnd sg13_hv_nmos w=1u l=0.45u

* The gain sets how far above the detector's onset the pin settles, and so the rectifier current
* into the clamp level, which lifts the top rectifier gate. In the 1.8 V range the mirror gain
* doubles and the pull-down grows by half, so the switch closes at a third of the detector
* current and the pin settles about 0.08 V lower. The range switches sit on DC nodes, because
* a capacitor switched onto x lost 20 uW through its switch at -8 dBm, slow_cold.

* wire loads, estimated until the limiter is drawn
* y and det run along the 200 um switch, about 100 um each
cw_y y gnd 10f
cw_det det gnd 10f
.ends allur_limit
