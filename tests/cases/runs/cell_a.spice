* cell_a, extracted, its ports in another order
.subckt cell_a out vss tune
R10 tune out 1.1k
C10 out vss 5f
.ends cell_a
