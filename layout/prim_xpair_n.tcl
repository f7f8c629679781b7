lappend auto_path [file join [pwd] lib]
package require beltank

# core pair of the VCO
beltank::xpair prim_xpair_n {type n w 10 l 0.13 fingers 8 dummies 2}
gds write build/gds/prim_xpair_n.gds
quit -noprompt
