* netlist reader case: a width that is not a number

.subckt notnumber a b
XMword a b a a sg13_lv_nmos w=wide l=1u
.ends notnumber
