# TANK
# The spiral with the varactor array below it and the fixed capacitor below the array.
# The array's tank buses on TopMetal2 rise to the spiral's leads on TopMetal1, its vss
# spines to the spiral's ring, and the fixed capacitor has its top plate on tankp and its
# bottom plate on tankn.

namespace eval beltank::tank {
    variable gap 3000           ;# spiral ring to array, array to fixed capacitor
    variable enclosure 500      ;# metal around a TopVia1 or TopVia2 field
    variable island 6000        ;# TopMetal1 bridge that lifts the bottom plate to tankn
    variable clear 2000         ;# that bridge to the top plate (TopMetal1 space 1.64 um)
}

proc beltank::tank_plan {params} {
    upvar #0 beltank::tank::gap gap beltank::tank::enclosure enclosure \
        beltank::tank::island island beltank::tank::clear clear \
        beltank::varactor::plate plate beltank::varactor::vmim vmim
    set params [take tank $params {spiral segments resistors fixed} \
                    {finger 2.5 l 0.5 dummies 1 ring_width 0.5}]
    set fixed [length tank fixed [dict get $params fixed] $beltank::varactor::cap_min "the smallest capacitor drawn"]
    if {$fixed > $beltank::varactor::cap_max} {
        fail tank fixed "= [um $fixed] um is above 75 um, the kit's largest single MIM"
    }
    set spiral [dict merge [dict get $params spiral] {nets {la tankp lb tankn lc ct}}]
    if {[catch {spiral_cell_plan $spiral} coil]} {
        fail tank spiral "cannot be drawn: $coil"
    }
    set array [varactor_array_plan [dict filter $params key segments resistors finger l dummies ring_width]]

    # the array centred under the spiral's ring
    lassign [dict get $coil ring_box] - ring_y0
    set ring_width [dict get [dict merge $beltank::spiral_defaults $spiral] ring_width]
    set ring_width [expr {int(round($ring_width * 1000))}]
    lassign [dict get $array size] width height
    set top [expr {$ring_y0 - $ring_width - $gap}]
    set dx [expr {-$width / 2}]
    set dy [expr {$top - $height}]
    set bottom $dy
    set shapes [concat [dict get $coil shapes] [shift [dict get $array shapes] $dx $dy]]
    set labels [dict get $coil labels]
    foreach label [shift [dict get $array labels] $dx $dy 2] {
        if {[lindex $label 0] ni {tankp tankn vss}} {lappend labels $label}
    }
    set ports [dict create]
    foreach label [shift [dict get $array labels] $dx $dy 2] {
        dict set ports [lindex $label 0] [lrange $label 1 end]
    }
    lassign [dict get $ports tankp] - p0 - p1
    lassign [dict get $ports tankn] - n0 - n1
    lassign [dict get $ports vss] - v0 - v1

    # tank buses up to the spiral's leads, through a TopVia2 field on each lead
    foreach pin {la lb} bus [list [list $p0 $p1] [list $n0 $n1]] {
        lassign [dict get $coil spiral pins $pin] layer x0 - x1 -
        lassign $bus b0 b1
        lappend shapes [list m7 $b0 [expr {$top - 100}] $b1 -2000]
        lappend shapes [list via6 [expr {max($b0, $x0) + $enclosure}] -5500 [expr {min($b1, $x1) - $enclosure}] -2500]
    }

    # vss spines up to the ring
    foreach x [list $v0 [expr {-$v1}]] {
        set x1 [expr {$x + ($v1 - $v0)}]
        lappend shapes [list m1 $x [expr {$top - 500}] $x1 [expr {$ring_y0 - $ring_width / 2}]]
    }

    # FIXED CAPACITOR left of the centre lane, its top plate under the tankp bus. Its bottom
    # plate's tab, under the MIM, lifts to a TopMetal1 bridge that crosses the lane to the
    # tankn bus, so that Metal5 and TopMetal2 stay free in the lane for the lines that a
    # cell above the tank runs down it. Both buses end at the bridge's lower edge.
    set m1 [expr {$p1 - $plate}]
    set m0 [expr {$m1 - $fixed}]
    set c1 [expr {$bottom - $gap - $plate}]
    set c0 [expr {$c1 - $fixed}]
    # the MIM's inner edge lies under the bus, so TopVia2 always has the bus's width or the
    # MIM's, whichever is less, less the enclosures: at least 4 um from a 5 um MIM
    set pv1 [expr {$m1 - $enclosure}]
    set pv0 [expr {max($p0, $m0) + $enclosure}]
    set bridge1 [expr {$c0 - $clear}]
    set bridge0 [expr {$bridge1 - $island}]
    lappend shapes [list m5 [expr {$m0 - $plate}] $bridge0 [expr {$m1 + $plate}] [expr {$c1 + $plate}]]
    lappend shapes [list mimcap $m0 $c0 $m1 $c1]
    lappend shapes [list mimcc [expr {$m0 + $vmim}] [expr {$c0 + $vmim}] [expr {$m1 - $vmim}] [expr {$c1 - $vmim}]]
    lappend shapes [list m6 $m0 $c0 $m1 $c1]
    lappend shapes [list via6 $pv0 [expr {$c0 + $enclosure}] $pv1 [expr {$c1 - $enclosure}]]
    lappend shapes [list m6 [expr {$m0 - $plate}] $bridge0 $n1 $bridge1]
    lappend shapes [list via5 [expr {$m0 + $enclosure}] [expr {$bridge0 + $enclosure}] [expr {$m1 - $enclosure}] [expr {$bridge1 - $enclosure}]]
    lappend shapes [list via6 [expr {$n0 + $enclosure}] [expr {$bridge0 + $enclosure}] [expr {$n1 - $enclosure}] [expr {$bridge1 - $enclosure}]]
    lappend shapes [list m7 $p0 $bridge0 $p1 [expr {$bottom + 100}]]
    lappend shapes [list m7 $n0 $bridge0 $n1 [expr {$bottom + 100}]]

    set resistors {}
    foreach resistor [dict get $array resistors] {
        lassign $resistor name x y
        lappend resistors [list $name [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    set ports [dict create]
    foreach label $labels {
        dict set ports [lindex $label 0] [lrange $label 1 end]
    }
    return [dict create shapes $shapes labels $labels ports $ports resistors $resistors \
                nets [shift [dict get $array nets] $dx $dy 2] spiral $coil gds [dict get $spiral gds]]
}

# Draws the tank; the resistors' PCells are read from gds as NAME.gds.
proc beltank::tank {cell params {gds build/pcell}} {
    set plan [tank_plan $params]
    if {![in_magic]} {
        error "beltank: drawing needs Magic"
    }
    set file [dict get $plan gds]
    set coil [file rootname [file tail $file]]
    set files [list $coil $file]
    foreach name [lsort -unique [lmap resistor [dict get $plan resistors] {lindex $resistor 0}]] {
        lappend files $name [file join $gds $name.gds]
    }
    foreach {name path} $files {
        if {![file readable $path]} {
            fail tank gds "'$path' cannot be read (make layout writes the kit's PCells there)"
        }
        if {[::magic::cellname list exists $name] eq "0"} {
            set readonly [::magic::gds readonly]
            ::magic::gds readonly true
            ::magic::gds read $path
            ::magic::gds readonly $readonly
        }
    }
    draw $cell $plan
    ::magic::load $cell -silent
    ::magic::box values 0 0 0 0
    ::magic::getcell $coil child 0 0 parent 0 0
    foreach resistor [dict get $plan resistors] {
        lassign $resistor name x y
        ::magic::box values [um $x] [um $y] [um $x] [um $y]
        ::magic::getcell $name child 0 0 parent [um $x] [um $y]
    }
    ::magic::select clear
    return [summary $plan]
}

# EXTRACTED FINGERS
# Magic writes a finger row as one finger repeated with M=n, with the shared diffusion's
# area and perimeter. The kit's model then counts every finger as its own device, which
# for the tank's varactors gave about 1 fF a finger more than ng=n. This writes such a
# line as one device of n fingers, and leaves the areas to the kit's model, as for a
# schematic. Other lines come back unchanged.
proc beltank::fold_fingers {line} {
    if {![regexp -nocase {^(x\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_(?:lv|hv)_[np]mos)\s+(.*)$} $line -> head rest]} {
        return $line
    }
    set values [dict create]
    foreach pair [regexp -all -inline {\S+=\S+} $rest] {
        lassign [split $pair =] key value
        dict set values [string tolower $key] $value
    }
    if {![dict exists $values m] || ![dict exists $values w] || ![dict exists $values l]} {
        return $line
    }
    if {[dict exists $values ng] && [dict get $values ng] != 1} {
        error "fold_fingers: '$line' has both ng and m"
    }
    set count [dict get $values m]
    if {![string is entier -strict $count] || $count < 1} {
        error "fold_fingers: m = '$count' in '$line' is not a whole number"
    }
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)u$} [dict get $values w] -> width]} {
        error "fold_fingers: w = '[dict get $values w]' in '$line' is not in um"
    }
    return [format "%s w=%gu l=%s ng=%d" $head [expr {$width * $count}] [dict get $values l] $count]
}
