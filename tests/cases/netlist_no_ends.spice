* netlist reader case: a subcircuit without .ends

.subckt open a b
XMopen a b a a sg13_lv_nmos w=1u l=1u
