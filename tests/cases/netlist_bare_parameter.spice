* netlist reader case: a bare parameter name after the assignments

.subckt bare a b
XMbare a b a a sg13_lv_nmos w=1u l=1u ng
.ends bare
