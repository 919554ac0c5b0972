* Shunt clamp: OTA on the divider tap, adaptive tail, level boost, Miller-compensated shunt
.subckt allur_clamp vout gnd gnds t12 t18 range18 vref nbias pbias hys det

* range select
XMS18 t18 range18 gnd gnd sg13_hv_nmos w=4u l=0.45u $ well under 1 kohm against the 820 kohm it shorts
* The OTA and boost gates put about 80 fF on t12, which the tap compensation in the divider can
* absorb in one range only. This capacitor restores the 9/27 ratio at high frequency in the 1.8 V range.
XCE t12 ce cap_cmim w=8.2u l=8.2u $ 100 fF
XME ce range18 gnd gnd sg13_hv_nmos w=1u l=0.45u $ switch for a 100 fF load, size irrelevant

* OTA
XMT tail pbias vout vout sg13_hv_pmos w=2u l=4u $ 50 nA copy of the pbias branch, sets the light-load crossover
XM1 mir t12 tail tail sg13_lv_pmos w=4u l=1u $ small gate: the tail swings 0.3 V with the adaptive tail and couples into t12
XM2 gate vref tail tail sg13_lv_pmos w=4u l=1u $ matches XM1, W/L of 4 passes 15 uA of tail
XM3 mir mir gnd gnd sg13_hv_nmos w=10u l=1u $ wide mirror, little headroom taken from the gate
XM4 gate mir gnd gnd sg13_hv_nmos w=10u l=1u $ matches XM3, pulls the gate to 0 V

* adaptive tail, a tenth of the shunt current
* It keeps the crossover near the shunt's own pole at every load and gives the OTA microamps to
* pull the gate down when the input power drops. It is off whenever the shunt is off.
XMR rep gate gnd gnd sg13_hv_nmos w=150u l=0.45u $ 1/10 of the shunt
XMRD rep rep vout vout sg13_hv_pmos w=2u l=0.5u $ short, so the mirror follows a fast gate
XMRT tail rep vout vout sg13_hv_pmos w=2u l=0.5u $ matches XMRD

* shunt current to the limiter
* A copy of the shunt current, 3/20 of it, lifts the limiter's switch gate against its 400 kohm
* pull-down, so the limiter closes once the shunt carries a few microamps and holds the
* rectifier's current into the clamp level at 14 to 22 uA at +10 dBm. With the amplitude
* detector alone 23 to 116 uA went in. A larger copy holds less current but rings with the limiter (3/10:
* about 5 MHz, 1.5 us to settle), a smaller one lets the replicas reach 243 nA at fast_hot (1/10).
XMRL det rep vout vout sg13_hv_pmos w=3u l=0.5u $ 1.5 times XMRD

* level boost
* A flipped follower holds w one VGS below vref, so XF1 carries 270 nA, and XFS, its copy on
* t12, about e-fold more for every 35 mV that t12 rises above vref. XFS sits at a higher drain
* voltage than XF1 and carries 1.07 times XF1's current at balance in the 1.2 V range and 1.45
* to 1.58 times in the 1.8 V range (scratch runs on a current-fed store, not kept). Past a dead
* zone of four units (360 nA, 1.33 times XF1) in the 1.2 V range or six (540 nA, twice) in the
* 1.8 V range the excess is mirrored 20 times into the gate. The boost thus starts about 8 mV
* of t12 above balance in either range and stays off at balance. The sources are short units,
* 90 nA each, so that they load the pbias line with 5 um2 of gate instead of 120 um2.
XFB1 fx pbias vout vout sg13_hv_pmos w=0.5u l=1u $ 90 nA each, 270 nA into the follower
XFB2 fx pbias vout vout sg13_hv_pmos w=0.5u l=1u
XFB3 fx pbias vout vout sg13_hv_pmos w=0.5u l=1u
XF1 fx vref w gnd sg13_lv_nmos w=2u l=4u $ long, its drain voltage sets XFS's current little
XF2 w fx gnd gnd sg13_hv_nmos w=4u l=1u $ sinks whatever XFS draws, keeps w still
XFS pb t12 w gnd sg13_lv_nmos w=2u l=4u $ matches XF1
XZ1 pb pbias vout vout sg13_hv_pmos w=0.5u l=1u $ 90 nA each, the dead zone
XZ2 pb pbias vout vout sg13_hv_pmos w=0.5u l=1u
XZ3 pb pbias vout vout sg13_hv_pmos w=0.5u l=1u
XZ4 pb pbias vout vout sg13_hv_pmos w=0.5u l=1u
XZ5 pb pbias zs vout sg13_hv_pmos w=0.5u l=1u $ two more units in the 1.8 V range only
XZ6 pb pbias zs vout sg13_hv_pmos w=0.5u l=1u
XZS zs nr18 vout vout sg13_hv_pmos w=1u l=0.45u $ on while range18 is at vout
XIP nr18 range18 vout vout sg13_hv_pmos w=1u l=0.45u $ static inverter on the strap, no current
XIN nr18 range18 gnd gnd sg13_hv_nmos w=1u l=0.45u
XPB pb pb vout vout sg13_hv_pmos w=2u l=0.45u $ small, its gate charge is what a recovering pb pumps into the gate
XPBB gate pb vout vout sg13_hv_pmos w=40u l=0.45u $ 20 times XPB

* gate hold while pg is low
XMH gate hys gnd gnd sg13_hv_nmos w=1u l=0.45u $ sinks the Miller current of a start-up ramp once hys passes its threshold, loses to the boost

* gate bleed
* Before the RF arrives vout is at 0 V with the reference on, and leakage from vref floats the
* gate to about 0.19 V at slow_cold, from where the start-up ramp lifts it into conduction. These
* stacks on nbias hold the gate and mir at gnd in that state. The sink on mir matches the one on
* the gate, so the OTA needs no offset to supply the bleed.
XMB1 gate nbias gmid gnd sg13_hv_nmos w=0.5u l=8u $ two in series, 2 to 3 nA, each inside the model's length range
XMB2 gmid nbias gnd gnd sg13_hv_nmos w=0.5u l=8u
XMM1 mir nbias mmid gnd sg13_hv_nmos w=0.5u l=8u $ matches XMB1 and XMB2
XMM2 mmid nbias gnd gnd sg13_hv_nmos w=0.5u l=8u

* shunt
XMSH vout gate gnds gnd sg13_hv_nmos w=1500u l=0.45u $ 5 mA at 0.9 V of gate, slow_cold

* compensation
XCC vout cz cap_cmim w=36.5u l=36.5u $ 2 pF Miller capacitor
XRZ cz gate gnd rhigh w=0.5u l=10u $ 30 kohm, near 1/gm of the shunt at 1 uA

* wire loads, estimated until the clamp is drawn
* gate runs along the 1500 um shunt and its replica, about 300 um of metal
cw_gate gate gnd 40f
.ends allur_clamp
