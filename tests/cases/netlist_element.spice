* netlist reader case: a plain resistor element

.subckt element a b
R1 a b 1k
.ends element
