devstress deck with a three-pin MOS
XM1 d1 g1 s1 sg13_lv_nmos w=1u l=0.13u
.end
