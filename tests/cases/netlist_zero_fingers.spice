* netlist reader case: a MOS with no fingers

.subckt zero a b
XMnone a b a a sg13_lv_nmos w=1u l=1u ng=0
.ends zero
