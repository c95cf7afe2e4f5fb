* netlist reader case: a multiplier that is not a whole number

.subckt whole a b
XMhalf a b a a sg13_lv_nmos w=1u l=1u m=1.5
.ends whole
