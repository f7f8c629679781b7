lappend auto_path [file join [pwd] lib]
package require beltank

# the bias cell's 32 um capacitor from the mirror gate to enb
beltank::mim prim_mim {side 32}
gds write build/gds/prim_mim.gds
quit -noprompt
