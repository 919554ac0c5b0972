* Shunt clamp: OTA on the divider tap, Miller-compensated shunt, crowbar and limiter
.subckt allur_clamp vout gnd gnds t12 t18 range18 vref nbias pbias

* range select
* The OTA reads t12 directly, because a pass switch on a 0.6 V tap is nearly off at
* slow_cold. In the 1.8 V range this device grounds t18 and moves the regulation point
* to 1.80 V. Its gate is range18, so vout when strapped high.
XMS18 t18 range18 gnd gnd sg13_hv_nmos w=4u l=0.45u $ 4u, well under 1 kohm against the 820 kohm it shorts

* OTA, tail 2 x 50 nA from pbias
XMT1 tail pbias vout vout sg13_hv_pmos w=2u l=4u $ 50 nA copy of the pbias branch
XMT2 tail pbias vout vout sg13_hv_pmos w=2u l=4u $ second 50 nA unit, tail 100 nA
* long pair: moderate inversion, more slew per unit of gm
XM1 mir t12 tail tail sg13_lv_pmos w=2u l=8u $ long thin pair, low offset, input down to 0 V
XM2 gate vref tail tail sg13_lv_pmos w=2u l=8u $ matches XM1
XM3 mir mir gnd gnd sg13_hv_nmos w=10u l=1u $ wide mirror, little headroom taken from the gate
XM4 gate mir gnd gnd sg13_hv_nmos w=10u l=1u $ matches XM3, pulls the gate to 0 V

* adaptive tail, about 1/20000 of the shunt current
XMR rep gate gnds gnd sg13_hv_nmos w=0.3u l=2u $ 1/20000 of the shunt, more costs margin at 5 mA
XMRD rep rep vout vout sg13_hv_pmos w=10u l=0.5u $ mirror diode for the replica current
XMRT tail rep vout vout sg13_hv_pmos w=10u l=0.5u $ adds the replica current to the tail

* shunt, 5 mA at 0.9 V of gate at slow_cold
XMSH vout gate gnds gnd sg13_hv_nmos w=1500u l=0.45u $ 5 mA at about 0.9 V of gate, slow_cold

* weak pull-down, about 6 nA, so the OTA offset stays under 10 mV
XMPD gate nbias gnd gnd sg13_hv_nmos w=0.5u l=8u $ about 6 nA, OTA offset under 10 mV

* compensation
* Miller 2 pF behind 80 kohm splits the gate and store poles from 1 uA to 5 mA. The 3 pF to
* ground sets the vout-to-gate coupling near 0.3, enough to release the shunt when the input
* power drops, and little enough that a start-up ramp leaves the shunt off.
XCC vout cz cap_cmim w=36.5u l=36.5u $ 2 pF Miller capacitor
XRZ cz gate gnd rhigh w=0.5u l=29.4u $ 80 kohm nulling resistor
XCG gate gnd cap_cmim w=44.7u l=44.7u $ 3 pF, coupling from vout near 0.3

* crowbar, about 13 ns from 1.9 pF and 6 kohm
XMCB vout cx gnds gnd sg13_hv_nmos w=1000u l=0.45u $ crowbar, takes a +10 dBm edge for 13 ns
XCX vout cx cap_cmim w=36u l=36u $ 1.9 pF trigger
XRX cx gnd gnd rhigh w=1u l=4.41u $ about 6 kohm, 13 ns with XCX

* limiter, four diodes, bulk on gnd for body effect
XML1 vout vout l1 gnd sg13_hv_nmos w=50u l=0.45u $ limiter diode, four in series
XML2 l1 l1 l2 gnd sg13_hv_nmos w=50u l=0.45u $ same as XML1
XML3 l2 l2 l3 gnd sg13_hv_nmos w=50u l=0.45u $ same as XML1
XML4 l3 l3 gnds gnd sg13_hv_nmos w=50u l=0.45u $ same as XML1, its gate drives XMLM

* hand-over to the shunt gate
* The crowbar only delays a surge and the OTA slews at about 10 mV/us, so we mirror 1/5 of the
* crowbar and 1/12 of the limiter current into the gate and let the shunt hold vout after them.
XMLM lm l3 gnds gnd sg13_hv_nmos w=4u l=0.45u $ 1/12 of the limiter current
XMCM lm cx gnds gnd sg13_hv_nmos w=200u l=0.45u $ 1/5 of the crowbar current
XMLP lm lm vout vout sg13_hv_pmos w=40u l=0.45u $ hand-over mirror diode
XMLG gate lm vout vout sg13_hv_pmos w=40u l=0.45u $ hand-over output onto the gate
* The resistor takes the first 1 to 2 uA, so limiter leakage at ff and 85 C never reaches the gate.
XRLM vout lm gnd rhigh w=0.5u l=100u $ 270 kohm, absorbs the first 1 to 2 uA

* wire loads, estimated until the clamp is drawn
* gate runs along the 1500 um shunt and the 1000 um crowbar neighbour, about 300 um of metal
cw_gate gate gnd 40f
* cx spans the crowbar array
cw_cx cx gnd 30f
.ends allur_clamp
