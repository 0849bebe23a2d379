* a cell that an extracted netlist can supply
.subckt alr_cell a b
r1 a b 1k
.ends
