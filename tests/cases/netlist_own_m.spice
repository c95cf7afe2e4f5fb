* netlist reader case: an own subcircuit instance with m=

.subckt unit a b
XMunit a b a a sg13_lv_nmos w=1u l=1u
.ends unit

.subckt array a b
Xunit1 a b unit
Xunit2 a b unit m=2
.ends array
