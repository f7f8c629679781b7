lappend auto_path [file join [pwd] lib]
package require beltank

# second point: other type, two reference pairs, odd ratio
beltank::mirror prim_mirror_n {type n w 2 l 1 fingers 4 ratio 3 dummies 1}
gds write build/gds/prim_mirror_n.gds
quit -noprompt
