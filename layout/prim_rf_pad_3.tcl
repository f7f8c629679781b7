lappend auto_path [file join [pwd] lib]
package require beltank

# a third point at the edges: the smallest pad, a 30 um exit of 7 um to the left, 10 um strips
# on 0.3 um slots flush with the pad
set pads [beltank::pad_table layout/pads.txt]
beltank::rf_pad prim_rf_pad_3 [dict merge [dict get $pads pad34] \
    {gds build/pad/pad34.gds exit_side left exit_width 30 exit_length 7 pitch 10.3 slot 0.3 inset 0 vss_exit 7}]
gds write build/gds/prim_rf_pad_3.gds
quit -noprompt
