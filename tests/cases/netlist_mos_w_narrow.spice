* netlist reader case: a MOS finger width just below the kit minimum

.subckt mos_w_narrow a b
XMnarrow a b a a sg13_lv_pmos w=0.149u l=1u
.ends mos_w_narrow
