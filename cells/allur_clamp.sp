* Shunt clamp: OTA on the divider tap, Miller-compensated shunt, crowbar and limiter
.subckt allur_clamp vout gnd gnds t12 t18 range18 vref nbias pbias

* range select
* The OTA reads t12 directly, because a pass switch on a 0.6 V tap is nearly off at
* slow_cold. In the 1.8 V range this device grounds t18 and moves the regulation point
* to 1.80 V. Its gate is range18, so vout when strapped high.
XMS18 t18 range18 gnd gnd sg13_hv_nmos w=4u l=0.45u

* OTA, tail 2 x 50 nA from pbias
XMT1 tail pbias vout vout sg13_hv_pmos w=2u l=4u
XMT2 tail pbias vout vout sg13_hv_pmos w=2u l=4u
* long pair: moderate inversion, more slew per unit of gm
XM1 mir t12 tail tail sg13_lv_pmos w=2u l=8u
XM2 gate vref tail tail sg13_lv_pmos w=2u l=8u
XM3 mir mir gnd gnd sg13_hv_nmos w=10u l=1u
XM4 gate mir gnd gnd sg13_hv_nmos w=10u l=1u

* adaptive tail, about 1/20000 of the shunt current
XMR rep gate gnds gnd sg13_hv_nmos w=0.3u l=2u
XMRD rep rep vout vout sg13_hv_pmos w=10u l=0.5u
XMRT tail rep vout vout sg13_hv_pmos w=10u l=0.5u

* shunt, 5 mA at 0.9 V of gate at slow_cold
XMSH vout gate gnds gnd sg13_hv_nmos w=1500u l=0.45u

* weak pull-down, about 6 nA, so the OTA offset stays under 10 mV
XMPD gate nbias gnd gnd sg13_hv_nmos w=0.5u l=8u

* compensation
* Miller 2 pF behind 80 kohm splits the gate and store poles from 1 uA to 5 mA. The 3 pF to
* ground sets the vout-to-gate coupling near 0.3, enough to release the shunt when the input
* power drops, and little enough that a start-up ramp leaves the shunt off.
XCC vout cz cap_cmim w=36.5u l=36.5u
XRZ cz gate gnd rhigh w=0.5u l=29.4u
XCG gate gnd cap_cmim w=44.7u l=44.7u

* crowbar, about 13 ns from 1.9 pF and 6 kohm
XMCB vout cx gnds gnd sg13_hv_nmos w=1000u l=0.45u
XCX vout cx cap_cmim w=36u l=36u
XRX cx gnd gnd rhigh w=1u l=4.41u

* limiter, four diodes, bulk on gnd for body effect
XML1 vout vout l1 gnd sg13_hv_nmos w=50u l=0.45u
XML2 l1 l1 l2 gnd sg13_hv_nmos w=50u l=0.45u
XML3 l2 l2 l3 gnd sg13_hv_nmos w=50u l=0.45u
XML4 l3 l3 gnds gnd sg13_hv_nmos w=50u l=0.45u

* hand-over to the shunt gate
* The crowbar only delays a surge and the OTA slews at about 10 mV/us, so we mirror 1/5 of the
* crowbar and 1/12 of the limiter current into the gate and let the shunt hold vout after them.
XMLM lm l3 gnds gnd sg13_hv_nmos w=4u l=0.45u
XMCM lm cx gnds gnd sg13_hv_nmos w=200u l=0.45u
XMLP lm lm vout vout sg13_hv_pmos w=40u l=0.45u
XMLG gate lm vout vout sg13_hv_pmos w=40u l=0.45u
* The resistor takes the first 1 to 2 uA, so limiter leakage at ff and 85 C never reaches the gate.
XRLM vout lm gnd rhigh w=0.5u l=100u

* wire loads, estimated until the clamp is drawn
* gate runs along the 1500 um shunt and the 1000 um crowbar neighbour, about 300 um of metal
cw_gate gate gnd 40f
* cx spans the crowbar array
cw_cx cx gnd 30f
.ends allur_clamp
