lappend auto_path [file join [pwd] lib]
package require beltank

# the VCO's tank: spiral_4n1, the study's banks and the vco's fixed capacitor (its side is
# `fixed` in xschem/vco_sizes.tcl, as in the vco)
source xschem/vco_sizes.tcl
set spirals [beltank::spiral_table layout/spirals.txt]
set resistors [beltank::resistor_table layout/resistors.txt]
beltank::tank prim_tank [list \
    spiral [dict merge [dict get $spirals spiral_4n1] {gds build/spiral/spiral_4n1.gds}] \
    resistors $resistors fixed $fixed segments $tank_segments]
gds write build/gds/prim_tank.gds
quit -noprompt
