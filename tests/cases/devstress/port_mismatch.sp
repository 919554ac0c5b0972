devstress deck with one node too few
.include block.sp
.include leaf.sp
XTOP g1 d1 s1 g2 d2 hi g3 block
.end
