lappend auto_path [file join [pwd] lib]
package require beltank

# the vco's output pad: the 60 um rf_pad with 40 um by 1.1 um dantenna and dpantenna
set pads [beltank::pad_table layout/pads.txt]
beltank::analog_pad analog_pad [list dantenna {w 40 l 1.1} dpantenna {w 40 l 1.1} \
    pad [dict merge [dict get $pads pad60] {gds build/pad/pad60.gds}]]
gds write build/gds/analog_pad.gds
quit -noprompt
