* test leaf, two levels down
.subckt leaf g d gnd size=0.5u
XM3 d g gnd gnd sg13_lv_pmos w={size} l=0.13u
.ends leaf
