* netlist reader case: a MOS finger width just above the kit maximum

.subckt mos_w_wide a b
XMwide a b a a sg13_lv_nmos w=29.01u l=1u
.ends mos_w_wide
