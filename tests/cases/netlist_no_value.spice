* netlist reader case: a parameter without a value

.subckt novalue a b
XMempty a b a a sg13_lv_nmos w= l=1u
.ends novalue
