* netlist reader case: a MIM capacitor length just above the kit maximum

.subckt cap_l_long a b
XClong a b cap_cmim w=5u l=30.01u
.ends cap_l_long
