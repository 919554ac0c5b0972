* Output divider: detector string and clamp string
.subckt allur_divider vout gnd tap t12 t18 hys

* detector string, 34 units of 118 kohm (250 nA at 1.0 V), tap at 24/34
XRD1 d1 gnd gnd rhigh w=0.5u l=40u
XRD2 d2 d1 gnd rhigh w=0.5u l=40u
XRD3 d3 d2 gnd rhigh w=0.5u l=40u
XRD4 d4 d3 gnd rhigh w=0.5u l=40u
XRD5 d5 d4 gnd rhigh w=0.5u l=40u
XRD6 d6 d5 gnd rhigh w=0.5u l=40u
XRD7 d7 d6 gnd rhigh w=0.5u l=40u
XRD8 d8 d7 gnd rhigh w=0.5u l=40u
XRD9 d9 d8 gnd rhigh w=0.5u l=40u
XRD10 d10 d9 gnd rhigh w=0.5u l=40u
XRD11 d11 d10 gnd rhigh w=0.5u l=40u
XRD12 d12 d11 gnd rhigh w=0.5u l=40u
XRD13 d13 d12 gnd rhigh w=0.5u l=40u
XRD14 d14 d13 gnd rhigh w=0.5u l=40u
XRD15 d15 d14 gnd rhigh w=0.5u l=40u
XRD16 d16 d15 gnd rhigh w=0.5u l=40u
XRD17 d17 d16 gnd rhigh w=0.5u l=40u
XRD18 d18 d17 gnd rhigh w=0.5u l=40u
XRD19 d19 d18 gnd rhigh w=0.5u l=40u
XRD20 d20 d19 gnd rhigh w=0.5u l=40u
XRD21 d21 d20 gnd rhigh w=0.5u l=40u
XRD22 d22 d21 gnd rhigh w=0.5u l=40u
XRD23 d23 d22 gnd rhigh w=0.5u l=40u
XRD24 tap d23 gnd rhigh w=0.5u l=40u
XRD25 d25 tap gnd rhigh w=0.5u l=40u
XRD26 d26 d25 gnd rhigh w=0.5u l=40u
XRD27 d27 d26 gnd rhigh w=0.5u l=40u
XRD28 d28 d27 gnd rhigh w=0.5u l=40u
XRD29 d29 d28 gnd rhigh w=0.5u l=40u
XRD30 d30 d29 gnd rhigh w=0.5u l=40u
XRD31 d31 d30 gnd rhigh w=0.5u l=40u
XRD32 d32 d31 gnd rhigh w=0.5u l=40u
XRD33 d33 d32 gnd rhigh w=0.5u l=40u
XRD34 vout d33 gnd rhigh w=0.5u l=40u

* hysteresis: shorts the bottom six units while hys is high, tap moves to 18/28
* thick oxide, as hys swings to the full vout during a surge; 8 kohm at 0.93 V, ss and -40 C, against 706 kohm shorted
XMH d6 hys gnd gnd sg13_hv_nmos w=2u l=0.45u

* clamp string, 34 units, t12 at 16/34 (1.275 V); no switch, so hys leaves it alone
* The clamp grounds t18, seven units up, in the 1.8 V range, and t12 then sits at 9/27 (1.80 V).
XRC1 c1 gnd gnd rhigh w=0.5u l=40u
XRC2 c2 c1 gnd rhigh w=0.5u l=40u
XRC3 c3 c2 gnd rhigh w=0.5u l=40u
XRC4 c4 c3 gnd rhigh w=0.5u l=40u
XRC5 c5 c4 gnd rhigh w=0.5u l=40u
XRC6 c6 c5 gnd rhigh w=0.5u l=40u
XRC7 t18 c6 gnd rhigh w=0.5u l=40u
XRC8 c8 t18 gnd rhigh w=0.5u l=40u
XRC9 c9 c8 gnd rhigh w=0.5u l=40u
XRC10 c10 c9 gnd rhigh w=0.5u l=40u
XRC11 c11 c10 gnd rhigh w=0.5u l=40u
XRC12 c12 c11 gnd rhigh w=0.5u l=40u
XRC13 c13 c12 gnd rhigh w=0.5u l=40u
XRC14 c14 c13 gnd rhigh w=0.5u l=40u
XRC15 c15 c14 gnd rhigh w=0.5u l=40u
XRC16 t12 c15 gnd rhigh w=0.5u l=40u
XRC17 c17 t12 gnd rhigh w=0.5u l=40u
XRC18 c18 c17 gnd rhigh w=0.5u l=40u
XRC19 c19 c18 gnd rhigh w=0.5u l=40u
XRC20 c20 c19 gnd rhigh w=0.5u l=40u
XRC21 c21 c20 gnd rhigh w=0.5u l=40u
XRC22 c22 c21 gnd rhigh w=0.5u l=40u
XRC23 c23 c22 gnd rhigh w=0.5u l=40u
XRC24 c24 c23 gnd rhigh w=0.5u l=40u
XRC25 c25 c24 gnd rhigh w=0.5u l=40u
XRC26 c26 c25 gnd rhigh w=0.5u l=40u
XRC27 c27 c26 gnd rhigh w=0.5u l=40u
XRC28 c28 c27 gnd rhigh w=0.5u l=40u
XRC29 c29 c28 gnd rhigh w=0.5u l=40u
XRC30 c30 c29 gnd rhigh w=0.5u l=40u
XRC31 c31 c30 gnd rhigh w=0.5u l=40u
XRC32 c32 c31 gnd rhigh w=0.5u l=40u
XRC33 c33 c32 gnd rhigh w=0.5u l=40u
XRC34 vout c33 gnd rhigh w=0.5u l=40u

* compensated clamp taps
* The capacitors follow the sections' resistance inversely, trimmed in an AC run so that t12 stays
* within 0.3% of its DC ratio up to 1 MHz with the OTA gates and the rhigh parasitics included.
XCT vout t12 cap_cmim w=19.56u l=19.56u $ 0.57 pF across 18 units
XCM t12 t18 cap_cmim w=24.7u l=24.7u $ 0.92 pF across 9 units
XCB t18 gnd cap_cmim w=27.9u l=27.9u $ 1.17 pF across 7 units, 9/7 of XCM

* wire loads: each string folds into about 300 um of track
cw_tap tap gnd 5f
cw_t12 t12 gnd 5f
cw_t18 t18 gnd 5f
.ends allur_divider
