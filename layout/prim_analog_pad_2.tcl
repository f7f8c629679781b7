lappend auto_path [file join [pwd] lib]
package require beltank

# a second point at the edges: the smallest pad on the shortest exit that holds the via
# stack, a 40 um by 10 um dantenna and a 0.48 um by 10 um dpantenna, the smallest gap and ring
set pads [beltank::pad_table layout/pads.txt]
beltank::analog_pad prim_analog_pad_2 [list dantenna {w 40 l 10} dpantenna {w 0.48 l 10} gap 0.3 ring_width 0.3 \
    pad [dict merge [dict get $pads pad34] {gds build/pad/pad34.gds exit_length 8 exit_width 8}]]
gds write build/gds/prim_analog_pad_2.gds
quit -noprompt
