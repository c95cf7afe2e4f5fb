* netlist reader case: a MOS finger width w/ng just below the kit minimum

.subckt mos_finger_narrow a b
XMfingers a b a a sg13_lv_nmos w=0.29u l=1u ng=2
.ends mos_finger_narrow
