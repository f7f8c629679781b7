lappend auto_path [file join [pwd] lib]
package require beltank

# ladder switch of the vco's bias cell, 20 um in 4 fingers
beltank::device prim_device_p {type p w 5 l 0.13 fingers 4 dummies 2}
gds write build/gds/prim_device_p.gds
quit -noprompt
