* netlist reader case: a MOS length just above the kit maximum

.subckt mos_l_long a b
XMlong a b a a sg13_lv_pmos w=1u l=29.01u
.ends mos_l_long
