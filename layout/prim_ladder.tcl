lappend auto_path [file join [pwd] lib]
package require beltank

# the vco bias cell's gate-bias ladder, 0.6 mA from top to vss
set resistors [beltank::resistor_table layout/resistors.txt]
beltank::ladder prim_ladder [list resistors $resistors \
    chain {rl0 rl1 rl2 rl3 rl4} nets {vss tap0 tap1 tap2 tap3 top}]
gds write build/gds/prim_ladder.gds
quit -noprompt
