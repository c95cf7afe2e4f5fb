* netlist reader case: a poly resistor length just below the kit minimum

.subckt res_l_short a b
XRshort a b a rppd w=1u l=0.49u
.ends res_l_short
