pg fixture
xdiv vout 0 tap t12 t18 hys allur_divider
xpgdet vout 0 tap vref nbias pg allur_pgdet
.end
