lappend auto_path [file join [pwd] lib]
package require beltank

# a second point at the edges: 5 by 50 um beside 2 by 0.5 um, then 3.5 by 12 um, and a 2 um ring
set resistors [beltank::resistor_table layout/resistors.txt]
beltank::ladder prim_ladder_2 [list resistors $resistors ring_width 2 \
    chain {rl_long rl_short rl_mid} nets {vss tap0 tap1 top}]
gds write build/gds/prim_ladder_2.gds
quit -noprompt
