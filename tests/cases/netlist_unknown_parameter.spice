* netlist reader case: nf in place of the kit's ng

.subckt fingers a b
XMnf a b a a sg13_lv_nmos w=1u l=1u nf=2
.ends fingers
