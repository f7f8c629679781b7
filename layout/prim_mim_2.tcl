lappend auto_path [file join [pwd] lib]
package require beltank

# the smallest capacitor drawn
beltank::mim prim_mim_2 {side 5}
gds write build/gds/prim_mim_2.gds
quit -noprompt
