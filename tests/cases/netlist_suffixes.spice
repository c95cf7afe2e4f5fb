* netlist reader case: one value with each SPICE suffix

.subckt holder a b
.ends holder

.subckt suffixes a b
Xvalues a b holder tera=1t giga=2g mega=3meg kilo=4k milli=5m mils=2mil
+ micro=6u nano=7n pico=8p femto=9f atto=3a exponent=8.3e-6 upper=1.5U
+ plain=12 signed=-0.5 point=.25
XMexponent a b a a sg13_lv_nmos w=1.2e-6 l=130e-9 ng=1 m=1
XMnano a b a a sg13_lv_nmos w=1500n l=0.35u
.ends suffixes
