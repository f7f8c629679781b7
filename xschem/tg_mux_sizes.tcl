# SIZES OF THE MUX (lengths in um)
set gate_n   {w 200u l 0.13u ng 20}   ;# each path's NMOS, 10 um fingers
set gate_p   {w 600u l 0.13u ng 60}   ;# each path's PMOS, 10 um fingers
set select_n {w 4u l 0.13u ng 2}      ;# select inverter
set select_p {w 8u l 0.13u ng 2}
