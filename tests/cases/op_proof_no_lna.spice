* a netlist without the lna subcircuit
.subckt other a b
R1 a b 1k
.ends other
