lappend auto_path [file join [pwd] lib]
package require beltank

# tail mirror of the VCO core, 50 uA in, 2.8 mA out
beltank::mirror prim_mirror_p {type p w 4 l 0.5 fingers 2 ratio 56 dummies 2}
gds write build/gds/prim_mirror_p.gds
quit -noprompt
