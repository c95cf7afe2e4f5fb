* netlist reader case: a MIM capacitor length just below the kit minimum

.subckt cap_l_short a b
XCshort a b cap_cmim w=5u l=1.99u
.ends cap_l_short
