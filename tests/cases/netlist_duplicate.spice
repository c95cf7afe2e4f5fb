* netlist reader case: one instance name used twice

.subckt twice a b
XMsame a b a a sg13_lv_nmos w=1u l=1u
XMSAME b a b b sg13_lv_nmos w=1u l=1u
.ends twice
