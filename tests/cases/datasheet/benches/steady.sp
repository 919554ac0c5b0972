steady fixture
.include cells/allur.sp
xdut rf 0 gnds vout vload pg 0 vref ibias allur
xstore vout 0 cap_cmim w=81.6u l=81.6u
.subckt inner a b
xr a b allur_rect
.ends inner
.end
