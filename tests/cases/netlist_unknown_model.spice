* netlist reader case: a misspelt model

.subckt unknown a b
XMtypo a b a a sg13_lv_nmoss w=1u l=1u
.ends unknown
