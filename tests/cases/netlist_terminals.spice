* netlist reader case: a MOS with three terminals

.subckt terminals a b c
XMok a b c c sg13_lv_nmos w=1u l=1u
XMshort a b c sg13_lv_nmos w=1u l=1u
.ends terminals
