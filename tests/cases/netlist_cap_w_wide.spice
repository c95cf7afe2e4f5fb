* netlist reader case: a MIM capacitor width just above the kit maximum

.subckt cap_w_wide a b
XCwide a b cap_cmim w=30.01u l=5u
.ends cap_w_wide
