devstress deck without any kit MOS
.subckt divider a y
XR1 a y 0 rhigh w=0.5u l=20u
XR2 y 0 0 rhigh w=0.5u l=20u
.ends divider
XDIV g1 d1 divider
.end
