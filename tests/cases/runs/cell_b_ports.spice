* cell_b, extracted with a port missing
.subckt cell_b in vddc
R20 in vddc 2.2k
.ends cell_b
