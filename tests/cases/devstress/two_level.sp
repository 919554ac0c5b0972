devstress two-level deck
* one block with a thin NMOS, a thick PMOS and a nested thin PMOS
.include block.sp
.include tests/cases/devstress/leaf.sp
.param wide=2u

VG1 g1 0 0
XTOP g1 d1 s1 g2 d2 hi g3 0
+ block wn={wide}
.ic v(xtop.mid)=0

.control
tran 10p 10n
set filetype=binary
write two_level.raw
.endc
.end
