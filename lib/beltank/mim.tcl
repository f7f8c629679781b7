# MIM CAPACITOR
# The top plate is TopMetal1 over the MIM. The bottom plate's Metal5 runs on beyond the
# MIM's right edge into a tab without TopMetal1, whose outer part is the bottom port.

namespace eval beltank::mim {
    variable side_min 5000
    variable side_max 75000     ;# 5625 um2, the kit's largest single MIM (MIM.g)
    variable plate 600          ;# Metal5 around the MIM (MIM.c)
    variable vmim 360           ;# MIM around its Vmim field (MIM.d)
    variable clear 2000         ;# MIM to the bottom port, for TopMetal1 landed there (TM1.b 1.64 um)
    variable port 3000          ;# width of the bottom port
}

proc beltank::mim_plan {params} {
    upvar #0 beltank::mim::side_min side_min beltank::mim::side_max side_max \
        beltank::mim::plate plate beltank::mim::vmim vmim \
        beltank::mim::clear clear beltank::mim::port port
    set params [take mim $params {side} {}]
    set side [length mim side [dict get $params side] $side_min "the smallest MIM drawn"]
    if {$side > $side_max} {
        fail mim side "= [dict get $params side] um is above 75 um, the kit's largest single MIM (MIM.g)"
    }

    # plates
    set m0 $plate
    set m1 [expr {$plate + $side}]
    set width [expr {$m1 + $clear + $port}]
    set height [expr {$m1 + $plate}]
    set shapes [list \
        [list m5 0 0 $width $height] \
        [list mimcap $m0 $m0 $m1 $m1] \
        [list mimcc [expr {$m0 + $vmim}] [expr {$m0 + $vmim}] [expr {$m1 - $vmim}] [expr {$m1 - $vmim}]] \
        [list m6 $m0 $m0 $m1 $m1]]

    # ports
    set labels [list \
        [list top m6 $m0 $m0 $m1 $m1] \
        [list bottom m5 [expr {$m1 + $clear}] 0 $width $height]]
    set ports [dict create]
    foreach label $labels {
        dict set ports [lindex $label 0] [lrange $label 1 end]
    }
    set top_area [expr {wide($side) * $side}]
    set bottom_area [expr {wide($width) * $height}]
    return [dict create shapes $shapes labels $labels ports $ports size [list $width $height] \
                mim [list $m0 $m0 $m1 $m1] plate_area [list top $top_area bottom $bottom_area]]
}

# Draws the capacitor. The summary adds each plate's metal area in um2, which counts
# towards the antenna ratio of any gate that the plate joins.
proc beltank::mim {cell params} {
    set plan [mim_plan $params]
    draw $cell $plan
    set summary [summary $plan]
    set areas {}
    foreach {name area} [dict get $plan plate_area] {
        lappend areas $name [format %.2f [expr {$area / 1e6}]]
    }
    dict set summary plate_area $areas
    return $summary
}
