lappend auto_path [file join [pwd] lib]
package require beltank

# second point: other type, fewer fingers, wider ring
beltank::xpair prim_xpair_p {type p w 5 l 0.2 fingers 4 dummies 1 ring_width 0.8}
gds write build/gds/prim_xpair_p.gds
quit -noprompt
