** a vco with two subcells and one that stays
.subckt vco vddc vss tune
Xa tune vss n1 cell_a
Xb n1 vddc vss cell_b
Xc vddc vss cell_c
.ends
.subckt cell_a tune vss out
R1 tune out 1k
.ends
.subckt cell_b in vddc vss
R2 in vddc 2k
.ends
.subckt cell_c vddc vss
R3 vddc vss 3k
.ends
