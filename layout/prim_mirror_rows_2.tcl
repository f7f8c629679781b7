lappend auto_path [file join [pwd] lib]
package require beltank

# a second point: NMOS, 1:6 in two rows that share the reference pairs, a 2 um ring
beltank::mirror prim_mirror_rows_2 {type n w 2 l 1 fingers 4 ratio 6 dummies 1 rows 2 ring_width 2}
gds write build/gds/prim_mirror_rows_2.gds
quit -noprompt
