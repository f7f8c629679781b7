* no subcircuit of cell_b here
.subckt other in vddc vss
.ends
