* netlist reader case: a MOS length just below the kit minimum

.subckt mos_l_short a b
XMshort a b a a sg13_lv_nmos w=1u l=0.129u
.ends mos_l_short
