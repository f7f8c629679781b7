lappend auto_path [file join [pwd] lib]
package require beltank

# enable switch of the vco's bias cell, 4 um in 2 fingers
beltank::device prim_device_n {type n w 2 l 0.13 fingers 2 dummies 1}
gds write build/gds/prim_device_n.gds
quit -noprompt
