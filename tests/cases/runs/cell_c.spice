* cell_c, extracted
.subckt cell_c vss vddc
R30 vddc vss 3.3k
.ends cell_c
