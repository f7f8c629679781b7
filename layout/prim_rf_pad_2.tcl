lappend auto_path [file join [pwd] lib]
package require beltank

# a second point: 80 um with a 3 um rim, exit to the right, a finer shield
set pads [beltank::pad_table layout/pads.txt]
beltank::rf_pad prim_rf_pad_2 [dict merge [dict get $pads pad80] \
    {gds build/pad/pad80.gds exit_side right exit_width 20 pitch 1.0 slot 0.3 inset 2}]
gds write build/gds/prim_rf_pad_2.gds
quit -noprompt
