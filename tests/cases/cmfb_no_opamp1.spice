* netlist without the opamp1 subcircuit

.subckt other a b
R1 a b 1k
.ends other
