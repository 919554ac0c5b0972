* test block, one level down
.SUBCKT block ga da sa gb db vhi gc vss wn=1u
XM1 da ga sa vss SG13_LV_NMOS w={wn}
+ l=0.13u m=2 ; thin
XM2 db gb vhi vhi sg13_hv_pmos w = 2u l = 0.45u $ thick
XSUB gc mid vss leaf params: size=1u
XC1 mid vss cap_cmim w=5u l=5u
R1 mid vss 10k
.ENDS block
