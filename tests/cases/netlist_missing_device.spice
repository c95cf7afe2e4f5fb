* netlist reader case: the input pair lacks XMin2

.subckt pair tail inp inn f1 f2
XMin1 f1 inp tail tail sg13_lv_pmos w=4u l=1u ng=1 m=2
.ends pair
