* netlist reader case: a poly resistor width just below the kit minimum

.subckt res_w_narrow a b
XRnarrow a b a rppd w=0.49u l=5u
.ends res_w_narrow
