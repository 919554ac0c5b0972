devstress deck with an undefined subcircuit
.include block.sp
.include leaf.sp
XTOP g1 d1 s1 g2 d2 hi g3 0 block
XBUF g1 d1 buffer
.end
