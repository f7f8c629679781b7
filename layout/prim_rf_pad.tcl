lappend auto_path [file join [pwd] lib]
package require beltank

# the output pad: 60 um, exit at the bottom, Metal1 shield at a 2 um pitch
set pads [beltank::pad_table layout/pads.txt]
beltank::rf_pad prim_rf_pad [dict merge [dict get $pads pad60] \
    {gds build/pad/pad60.gds exit_side bottom pitch 2.0 slot 0.5}]
gds write build/gds/prim_rf_pad.gds
quit -noprompt
