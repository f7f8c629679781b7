lappend auto_path [file join [pwd] lib]
package require beltank

# a third point at the edges: 10 um fingers, the shortest and the largest rppd, 5 and 75 um
# capacitors, four dummies and a 2 um ring
set resistors [beltank::resistor_table layout/resistors.txt]
beltank::varactor_array prim_varactor_array_3 [list resistors $resistors finger 10 dummies 4 ring_width 2 segments {
    {2 5 rb_short}
    {8 75 rb_long}
}]
gds write build/gds/prim_varactor_array_3.gds
quit -noprompt
