lappend auto_path [file join [pwd] lib]
package require beltank

# the vco's tail mirror, 1:50, in three rows of 17 pairs
beltank::mirror prim_mirror_rows {type p w 4 l 0.5 fingers 2 ratio 50 dummies 2 rows 3}
gds write build/gds/prim_mirror_rows.gds
quit -noprompt
