# SIZES OF THE VCO (lengths in um)
# core and tank
set pair      {w 120u l 0.13u ng 12}
set reference {w 8u l 0.5u ng 2}
set tail      {w 400u l 0.5u ng 100}
set spiral    {w 7e-6 s 2.1e-6 d 125e-6 nr_r 4}
set switch    {w 20u l 0.13u ng 4}

# one row per segment, bottom of the ladder first: varactor width, coupling capacitor side,
# bias resistor length (rppd 0.5 um wide)
set segments {
    {170 40 1.5}
    {60  23 4.6}
    {60  23 4.6}
    {170 40 1.5}
}

# the same segments as the tank's layout draws them: fingers of 2.5 um, coupling capacitor side,
# the bias resistor by its name in layout/resistors.txt (tests/bench.tcl holds the two alike)
set tank_segments {
    {68 40 rb_large}
    {24 23 rb_small}
    {24 23 rb_small}
    {68 40 rb_large}
}

# ladder resistors, rppd width and length, vss end first: tap0 to vss, tap1 to tap0, ...,
# the switch to tap3 (layout/resistors.txt draws them as rl0 to rl4)
# The lower taps sit at 0.46, 0.55 and 0.63 of vddc, so that every segment is well inverted
# at tune 0 V even with slow transistors at the low supply; the top tap stays at 0.71 of vddc
# for the gate oxide.
set ladder {{2 6.76} {2 1.11} {2 0.955} {2 0.965} {2 3.3}}

# The core bench's cell carries 100 fF of estimated buffer load on each tank node, its
# own small inverter and the earlier ladder, whose lowest tap sits at 0.28 of vddc. In the
# vco the buffer's input replaces that load, so the fixed capacitor is trimmed to centre the
# band again, and the inverter also drives the precharge capacitor, so it is larger.
set core_fixed    26.5
set core_inverter {n {w 1u l 0.13u ng 1} p {w 2u l 0.13u ng 1}}
set core_ladder   {{2 4.0} {2 2.25} {2 2.0} {2 1.55} {2 3.3}}
set fixed         24.3
set inverter      {n {w 10u l 0.13u ng 2} p {w 10u l 0.13u ng 2}}

# enable and bias
set gate_switch   {w 4u l 0.13u ng 2}
set pullup        {w 2.4u l 0.13u ng 2}   ;# two fingers of at least 1.02 um for the device row
set precharge     33.5                      ;# cap_cmim side

# buffer
set buffer_mirror {w 20u l 0.5u ng 4}       ;# 125 uA, 2.5 times the reference, on vddb
set bias_switch   {w 2.4u l 0.13u ng 2}  ;# two fingers of at least 1.02 um for the device row
set divider       {2.5 33.2}                ;# rppd 0.5 um wide: vddb to the gate bias, gate bias to vss
set tail_diode    {w 10u l 0.3u ng 2}       ;# one unit of two of the tail's 5 um fingers
set buffer_tail   {w 800u l 0.3u ng 160}    ;# 1:80, 10 mA
set buffer_pair   {w 120u l 0.13u ng 24}    ;# 5 um fingers
set degeneration  {40 0.5}                  ;# rppd width and length, each source
set coupling      40                        ;# cap_cmim side, tank to buffer gate
set gate_bias     19.4                      ;# rppd 0.5 um wide, about 10 kohm
