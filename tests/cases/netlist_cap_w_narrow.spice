* netlist reader case: a MIM capacitor width just below the kit minimum

.subckt cap_w_narrow a b
XCnarrow a b cap_cmim w=1.99u l=5u
.ends cap_w_narrow
