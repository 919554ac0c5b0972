* Four-stage Dickson rectifier with bias-node threshold compensation
.subckt allur_rect rf gnd vout b1 b2 b3 b4 b5

* pump capacitors
XCP1 rf n1 cap_cmim w=20u l=20u $ 0.6 pF, about 3x the node parasitics
XCP3 rf n3 cap_cmim w=20u l=20u $ 0.6 pF
XCP5 rf n5 cap_cmim w=20u l=20u $ 0.6 pF
XCP7 rf n7 cap_cmim w=20u l=20u $ 0.6 pF

* storage
XCS2 n2 gnd cap_cmim w=28.3u l=28.3u $ 1.2 pF, twice the pump for low ripple
XCS4 n4 gnd cap_cmim w=28.3u l=28.3u $ 1.2 pF
XCS6 n6 gnd cap_cmim w=28.3u l=28.3u $ 1.2 pF

* rectifying transistors
XD1 gnd g1 n1 gnd sg13_hv_nmos w=20u l=0.45u $ 2x replica; 0.18 dB over 10u with 300 fF gate caps (runs/sizes)
XD2 n1 g2 n2 gnd sg13_hv_nmos w=20u l=0.45u $ same as D1
XD3 n2 g3 n3 gnd sg13_hv_nmos w=20u l=0.45u $ same as D1
XD4 n3 g4 n4 gnd sg13_hv_nmos w=20u l=0.45u $ same as D1
XD5 n4 g5 n5 gnd sg13_hv_nmos w=20u l=0.45u $ same as D1
XD6 n5 g6 n6 gnd sg13_hv_nmos w=20u l=0.45u $ same as D1
XD7 n6 g7 n7 gnd sg13_hv_nmos w=20u l=0.45u $ same as D1
XD8 n7 g8 vout gnd sg13_hv_nmos w=20u l=0.45u $ same as D1

* odd gates
* The rhigh resistors are drawn in stripes, so l is one stripe and b the bends. The kit model's
* length, (b+1) l plus 0.68u a bend, is within 0.01% of the straight 110u and 220u.
XRG1 l1 g1 gnd rhigh w=0.5u l=21.46u b=4 $ 300 kohm, about 100 ns with RL1, MR1 and CG1; 150 kohm cost 0.27 dB
XCG1 g1 gnd cap_cmim w=14.14u l=14.14u $ 300 fF, about 6x the gate, holds it at RF
XRG3 l2 g3 gnd rhigh w=0.5u l=21.46u b=4 $ 300 kohm
XCG3 g3 n2 cap_cmim w=14.14u l=14.14u $ 300 fF
XRG5 l3 g5 gnd rhigh w=0.5u l=21.46u b=4 $ 300 kohm
XCG5 g5 n4 cap_cmim w=14.14u l=14.14u $ 300 fF
XRG7 l4 g7 gnd rhigh w=0.5u l=21.46u b=4 $ 300 kohm
XCG7 g7 n6 cap_cmim w=14.14u l=14.14u $ 300 fF

* even gates
XRA2 b1 g2 gnd rhigh w=0.5u l=23.84u b=8 $ 600 kohm, pair gives 100 ns
XRB2 b2 g2 gnd rhigh w=0.5u l=23.84u b=8 $ 600 kohm
XCC2 n1 g2 cap_cmim w=14.14u l=14.14u $ 300 fF, gate follows n1 at about 0.85; 0.27 dB over 150 fF
XRA4 b2 g4 gnd rhigh w=0.5u l=23.84u b=8 $ 600 kohm
XRB4 b3 g4 gnd rhigh w=0.5u l=23.84u b=8 $ 600 kohm
XCC4 n3 g4 cap_cmim w=14.14u l=14.14u $ 300 fF
XRA6 b3 g6 gnd rhigh w=0.5u l=23.84u b=8 $ 600 kohm
XRB6 b4 g6 gnd rhigh w=0.5u l=23.84u b=8 $ 600 kohm
XCC6 n5 g6 cap_cmim w=14.14u l=14.14u $ 300 fF
XRA8 b4 g8 gnd rhigh w=0.5u l=23.84u b=8 $ 600 kohm
XRB8 b5 g8 gnd rhigh w=0.5u l=23.84u b=8 $ 600 kohm
XCC8 n7 g8 cap_cmim w=14.14u l=14.14u $ 300 fF

* replicas and current limits
* The limit is a resistor, so a strong auxiliary chain lifts bk by I x 300 kohm. The odd
* gates take lk, past the limit, so they sit at the replica's VGS however much the chain
* delivers, and only the even gates' ladders see the lift.
XRL1 b1 l1 gnd rhigh w=0.5u l=21.46u b=4 $ 300 kohm limit
XMR1 l1 l1 gnd gnd sg13_hv_nmos w=10u l=0.45u $ half of D1, bounds reverse current
XRL2 b2 l2 gnd rhigh w=0.5u l=21.46u b=4 $ 300 kohm limit
XMR2 l2 l2 n2 gnd sg13_hv_nmos w=10u l=0.45u $ half of D3
XRL3 b3 l3 gnd rhigh w=0.5u l=21.46u b=4 $ 300 kohm limit
XMR3 l3 l3 n4 gnd sg13_hv_nmos w=10u l=0.45u $ half of D5
XRL4 b4 l4 gnd rhigh w=0.5u l=21.46u b=4 $ 300 kohm limit
XMR4 l4 l4 n6 gnd sg13_hv_nmos w=10u l=0.45u $ half of D7
XRL5 b5 l5 gnd rhigh w=0.5u l=21.46u b=4 $ 300 kohm limit
XMR5 l5 l5 vout gnd sg13_hv_nmos w=10u l=0.45u $ half of D8
.ends allur_rect
