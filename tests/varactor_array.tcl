# Sourced by tests/run.tcl, which holds miss and the tcltest set-up.

proc varray_table {} {
    beltank::resistor_table [file join $::root layout resistors.txt]
}

# The word "table" as the resistors stands for the project's table.
proc varray_params {params} {
    if {![catch {dict get $params resistors} resistors] && $resistors eq "table"} {
        dict set params resistors [varray_table]
    }
    return $params
}

proc varray_plan {params} {
    beltank::varactor_array_plan [varray_params $params]
}

# Errorcode and message of a refused plan, or "no error".
proc varray_refusal {params} {
    if {[catch {beltank::varactor_array_plan [varray_params $params]} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

# The parameters that layout/NAME.tcl passes to varactor_array
proc varray_sample {name} {
    lindex [layout_sample $name varactor_array] 1
}

# GEOMETRY HELPERS
# The mirror axis is at half the width, so x mirrors to width - x.
proc varray_width {plan} {
    lindex [dict get $plan size] 0
}

proc varray_layer {plan layer} {
    lsearch -all -inline -exact -index 0 [dict get $plan shapes] $layer
}

# Shapes that lack a mirror image on the same layer.
proc varray_unmirrored {shapes width} {
    if {[llength $shapes] == 0} {
        error "no shapes to mirror"
    }
    set present [dict create]
    foreach shape $shapes {
        dict set present $shape 1
    }
    set lonely 0
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {![dict exists $present [list $layer [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1]]} {
            incr lonely
        }
    }
    return $lonely
}

proc varray_left {width shape} {
    expr {2 * [lindex $shape 3] <= $width}
}

# Gate fingers of each row from the bottom, left side then right side.
proc varray_rows {plan finger_nm} {
    set width [varray_width $plan]
    set result {}
    foreach side {1 0} {
        set rows [dict create]
        foreach shape [varray_layer $plan poly] {
            lassign $shape layer x0 y0 x1 y1
            if {$y1 - $y0 > $finger_nm && [varray_left $width $shape] == $side} {
                dict incr rows $y0
            }
        }
        set counts {}
        foreach y [lsort -integer [dict keys $rows]] {
            lappend counts [dict get $rows $y]
        }
        lappend result $counts
    }
    return $result
}

proc varray_by_height {shapes} {
    lsort -integer -index 2 [lsort -integer -index 1 $shapes]
}

# Each MIM from the bottom: its two sides, the widest Metal5 margin around it, and
# whether TopMetal1 covers it.
proc varray_mims {plan} {
    set result {}
    foreach mim [varray_by_height [varray_layer $plan mimcap]] {
        lassign $mim - x0 y0 x1 y1
        set margin ""
        foreach plate [varray_layer $plan m5] {
            lassign $plate - a b c d
            set m [expr {min($x0 - $a, $y0 - $b, $c - $x1, $d - $y1)}]
            if {$margin eq "" || $m > $margin} {set margin $m}
        }
        set covered 0
        foreach top [varray_layer $plan m6] {
            lassign $top - a b c d
            if {$a <= $x0 && $b <= $y0 && $c >= $x1 && $d >= $y1} {set covered 1}
        }
        lappend result [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] $margin $covered]
    }
    if {$result eq ""} {
        error "no MIM in the plan"
    }
    return $result
}

# The widest TopMetal2 shape, and the widest span of TopMetal2 on one side.
proc varray_widest_m7 {plan} {
    set width [varray_width $plan]
    set shapes [varray_layer $plan m7]
    if {$shapes eq ""} {
        error "no TopMetal2 in the plan"
    }
    set widest 0
    foreach shape $shapes {
        lassign $shape - x0 y0 x1 y1
        set widest [expr {max($widest, min($x1 - $x0, $y1 - $y0))}]
    }
    set span 0
    foreach side {1 0} {
        set x0 ""
        set x1 ""
        foreach shape $shapes {
            if {[varray_left $width $shape] != $side} continue
            lassign $shape - a b c d
            if {$x0 eq "" || $a < $x0} {set x0 $a}
            if {$x1 eq "" || $c > $x1} {set x1 $c}
        }
        if {$x0 ne ""} {
            set span [expr {max($span, $x1 - $x0)}]
        }
    }
    return [list $widest $span]
}

# TopMetal2 shapes that reach sideways beyond a MIM of their own side.
proc varray_bus_outside {plan} {
    set width [varray_width $plan]
    set outside 0
    foreach bus [varray_layer $plan m7] {
        lassign $bus - x0 y0 x1 y1
        foreach mim [varray_layer $plan mimcap] {
            if {[varray_left $width $mim] != [varray_left $width $bus]} continue
            lassign $mim - a b c d
            if {$x0 < $a || $x1 > $c} {incr outside}
        }
    }
    return $outside
}

# Resistor names from the bottom, and how many placements have their mirror image at
# the same height.
proc varray_resistors {plan table} {
    set width [varray_width $plan]
    set placed [dict get $plan resistors]
    set names {}
    set mirrored 0
    foreach resistor [varray_by_height $placed] {
        lassign $resistor name x y
        set w [expr {int(round([dict get $table $name w] * 1000))}]
        if {[lsearch -exact $placed [list $name [expr {$width - $x - $w}] $y]] >= 0} {
            incr mirrored
        }
        if {2 * $x < $width} {
            lappend names $name
        }
    }
    list [llength $placed] $mirrored $names
}

# The innermost edge of a resistor outline on the left side, from the centre.
proc varray_resistor_clearance {plan table} {
    set width [varray_width $plan]
    set clearance ""
    foreach resistor [dict get $plan resistors] {
        lassign $resistor name x y
        if {2 * $x >= $width} continue
        set w [expr {int(round([dict get $table $name w] * 1000))}]
        set gap [expr {$width / 2 - ($x + $w + 200)}]
        if {$clearance eq "" || $gap < $clearance} {set clearance $gap}
    }
    return $clearance
}

# box of a shape or net label
proc varray_box {item} {
    if {[llength $item] < 5} {
        error "garbled shape '$item'"
    }
    set box [lrange $item end-3 end]
    foreach value $box {
        if {![string is entier -strict $value]} {
            error "garbled shape '$item'"
        }
    }
    lassign $box x0 y0 x1 y1
    if {$x0 >= $x1 || $y0 >= $y1} {
        error "garbled shape '$item'"
    }
    return $box
}

# Euclidean space between two boxes, 0 where they overlap or touch
proc varray_space {a b} {
    lassign $a x0 y0 x1 y1
    lassign $b u0 v0 u1 v1
    set dx [expr {max(0, $u0 - $x1, $x0 - $u1)}]
    set dy [expr {max(0, $v0 - $y1, $y0 - $v1)}]
    expr {hypot($dx, $dy)}
}

proc varray_overlap {a b} {
    lassign $a x0 y0 x1 y1
    lassign $b u0 v0 u1 v1
    expr {$x0 < $u1 && $u0 < $x1 && $y0 < $v1 && $v0 < $y1}
}

# Boxes joined by overlap, a shared edge or a shared corner, one list of boxes a group.
proc varray_groups {shapes} {
    if {[llength $shapes] == 0} {
        error "no shapes to group"
    }
    set boxes [lmap shape $shapes {varray_box $shape}]
    set free [dict create]
    for {set i 0} {$i < [llength $boxes]} {incr i} {
        dict set free $i 1
    }
    set groups {}
    while {[dict size $free] > 0} {
        set queue [lindex [dict keys $free] 0]
        dict unset free $queue
        set members {}
        while {[llength $queue] > 0} {
            set queue [lassign $queue i]
            set box [lindex $boxes $i]
            lappend members $box
            foreach j [dict keys $free] {
                if {[varray_space $box [lindex $boxes $j]] == 0} {
                    dict unset free $j
                    lappend queue $j
                }
            }
        }
        lappend groups $members
    }
    return $groups
}

# Metal1 pads of the rppd PCell at each placed resistor, which the plan does not hold.
proc varray_rppd_pads {plan table {ends {low high}}} {
    set pads {}
    foreach resistor [dict get $plan resistors] {
        lassign $resistor name x y
        if {![dict exists $table $name]} {
            error "no resistor '$name' in the table"
        }
        set w [expr {int(round([dict get $table $name w] * 1000))}]
        set l [expr {int(round([dict get $table $name l] * 1000))}]
        set boxes [beltank::varactor::resistor_pads $w $l]
        foreach end $ends {
            lassign [dict get $boxes $end] a b c d
            lappend pads [list m1 [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
        }
    }
    return $pads
}

# For the Metal2 group under a gate net's label: how many taps' Metal2 pads (the Metal2 over
# an rppd's lower pad) it holds, and how many Metal2 shapes of other groups lie within
# 0.24 um of it.
proc varray_gate_clash {plan net table} {
    set label [lsearch -inline -exact -index 0 [dict get $plan nets] $net]
    if {$label eq ""} {
        error "no net $net in the plan"
    }
    set label [varray_box $label]
    set gate {}
    set others {}
    foreach group [varray_groups [varray_layer $plan m2]] {
        set under 0
        foreach box $group {
            if {[varray_overlap $box $label]} {set under 1}
        }
        if {$under} {
            lappend gate {*}$group
        } else {
            lappend others {*}$group
        }
    }
    if {[llength $gate] == 0} {
        error "no Metal2 under the label of $net"
    }
    set taps {}
    foreach pad [varray_rppd_pads $plan $table low] {
        foreach box [concat $gate $others] {
            if {[varray_overlap $box [varray_box $pad]]} {lappend taps $box}
        }
    }
    if {[llength $taps] == 0} {
        error "no Metal2 over a tap's rppd pad"
    }
    set held 0
    foreach tap $taps {
        if {$tap in $gate} {incr held}
    }
    set near 0
    foreach other $others {
        foreach box $gate {
            if {[varray_space $box $other] < 240} {
                incr near
                break
            }
        }
    }
    list $held $near
}

# The plan with the gate net's Metal2 neck, which starts under the label's inner end,
# widened back to the height of its track.
proc varray_old_track {plan net} {
    lassign [varray_box [lsearch -inline -exact -index 0 [dict get $plan nets] $net]] x0 y0 x1 y1
    set shapes {}
    set widened 0
    foreach shape [dict get $plan shapes] {
        lassign $shape layer a b c d
        if {$layer eq "m2" && ($a == $x0 || $c == $x1) && $b > $y0 && $d < $y1} {
            set shape [list m2 $a $y0 $c $y1]
            incr widened
        }
        lappend shapes $shape
    }
    if {$widened == 0} {
        error "no neck on the track of $net"
    }
    dict set plan shapes $shapes
}

# DOCUMENT HELPERS
proc varray_doc_text {name} {
    set channel [open [file join $::root doc $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of the first table under a Markdown heading, each a list of its cells, without the
# header and rule rows. Fenced code is skipped.
proc varray_doc_table {text heading} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $heading]
    if {$start < 0} {
        error "no heading '$heading'"
    }
    set table {}
    set fenced 0
    foreach line [lrange $lines $start+1 end] {
        set line [string trim $line]
        if {[string match "```*" $line]} {
            set fenced [expr {!$fenced}]
            continue
        }
        if {$fenced} continue
        if {[string match "|*|" $line]} {
            lappend table $line
        } elseif {[llength $table] > 0 || [string match "#*" $line]} {
            break
        }
    }
    if {[llength $table] < 3 || ![regexp {^[|: -]+$} [lindex $table 1]]} {
        error "no table under '$heading'"
    }
    lmap line [lrange $table 2 end] {
        lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}
    }
}

# Parameter and documented default of each row whose range names one.
proc varray_doc_defaults {rows} {
    set defaults [dict create]
    foreach row $rows {
        if {[llength $row] != 3} {
            error "row '$row' must have three cells"
        }
        lassign $row key meaning range
        if {[regexp {default ([0-9]+(\.[0-9]+)?)( um)?$} $range - value]} {
            dict set defaults $key $value
        }
    }
    if {[dict size $defaults] == 0} {
        error "no row names a default"
    }
    return $defaults
}

# The one area in um2 that a table cell gives.
proc varray_doc_area {cell} {
    set figures [regexp -all -inline {(?:^|[ (])([0-9]+(?:\.[0-9]+)?) um2} $cell]
    if {[llength $figures] != 2} {
        error "no single area in '$cell'"
    }
    lindex $figures 1
}

# 1 if the area of a width by height in nm, rounded as the figure is, gives the figure
proc varray_area_matches {figure width height} {
    if {![regexp {^[0-9]+(\.([0-9]+))?$} $figure - - decimals]} {
        error "garbled area '$figure'"
    }
    set area [format %.[string length $decimals]f [expr {double($width) * $height / 1e6}]]
    expr {$area eq $figure}
}

# PARAMETER ERRORS
set varray_cases {
    unknown-key       colour     {resistors table segments {{8 10 rb_large}} colour red}
        {varactor_array: colour is not a parameter*}
    not-a-dict        parameters {resistors}
        {varactor_array: parameters must be a dict*}
    missing-segments  segments   {resistors table}
        {varactor_array: segments is missing}
    missing-resistors resistors  {segments {{8 10 rb_large}}}
        {varactor_array: resistors is missing}
    segments-none     segments   {resistors table segments {}}
        {varactor_array: segments must list 1 to 4 segments*}
    segments-five     segments   {resistors table segments {{8 10 rb_large} {8 10 rb_large} {8 10 rb_large} {8 10 rb_large} {8 10 rb_large}}}
        {varactor_array: segments must list 1 to 4 segments*}
    segments-garbled  segments   {resistors table segments "\{8 10 rb_large"}
        {varactor_array: segments must list 1 to 4 segments*}
    antenna-75        segments   {resistors table segments {{26 75 rb_large}}}
        {varactor_array: segments {26 75.000 rb_large}: the gate's TopMetal1 is 184.6 times its area, above the 180 *(Ant.b)*}
    antenna-40        segments   {resistors table segments {{8 40 rb_large}}}
        {varactor_array: segments {8 40.000 rb_large}: the gate's TopMetal1 is 180.* times its area*}
    segment-pair      segments   {resistors table segments {{8 10 rb_large} {8 10}}}
        {varactor_array: segments entry 1 '8 10' must be {fingers cap resistor}}
    fingers-odd       fingers    {resistors table segments {{7 10 rb_large}}}
        {varactor_array: fingers = 7 must be even*}
    fingers-zero      fingers    {resistors table segments {{0 10 rb_large}}}
        {varactor_array: fingers = 0 is below 2 (segment 0)}
    fingers-high      fingers    {resistors table segments {{202 10 rb_large}}}
        {varactor_array: fingers = 202 is above 200 (segment 0)}
    fingers-text      fingers    {resistors table segments {{8.0 10 rb_large}}}
        {varactor_array: fingers = '8.0' is not a whole number (segment 0)}
    cap-low           cap        {resistors table segments {{8 4.995 rb_large}}}
        {varactor_array: cap = 4.995 um is below 5 um*}
    cap-high          cap        {resistors table segments {{8 75.005 rb_large}}}
        {varactor_array: cap = 75.005 um is above 75 um*}
    cap-grid          cap        {resistors table segments {{8 40.0025 rb_large}}}
        {varactor_array: cap = 40.0025 um is off the 0.005 um grid (segment 0)}
    cap-text          cap        {resistors table segments {{8 wide rb_large}}}
        {varactor_array: cap = 'wide' is not a number (segment 0)}
    resistor-unknown  resistors  {resistors table segments {{8 10 rb_none}}}
        {varactor_array: resistors has no 'rb_none', which segment 0 names}
    resistors-text    resistors  {resistors rb_large segments {{8 10 rb_large}}}
        {varactor_array: resistors must be a dict*}
    resistor-narrow   resistors  {resistors {rb_a {w 0.495 l 1.5}} segments {{8 10 rb_a}}}
        {varactor_array: resistors = 0.495 um is below 0.5 um, the kit's minimum, for rb_a}
    finger-row        finger     {resistors table segments {{8 10 rb_large}} finger 1.015}
        {varactor_array: finger = 1.015 um is below 1.02 um, the width that the Metal2 tracks*}
    finger-high       finger     {resistors table segments {{8 10 rb_large}} finger 10.005}
        {varactor_array: finger = 10.005 um is above 10 um*}
    finger-grid       finger     {resistors table segments {{8 10 rb_large}} finger 2.5025}
        {varactor_array: finger = 2.5025 um is off the 0.005 um grid}
    l-kit             l          {resistors table segments {{8 10 rb_large}} l 0.125}
        {varactor_array: l = 0.125 um is below 0.13 um, the kit's minimum}
    l-high            l          {resistors table segments {{8 10 rb_large}} l 10.005}
        {varactor_array: l = 10.005 um is above 10 um}
    l-grid            l          {resistors table segments {{8 10 rb_large}} l 0.5025}
        {varactor_array: l = 0.5025 um is off the 0.005 um grid}
    dummies-zero      dummies    {resistors table segments {{8 10 rb_large}} dummies 0}
        {varactor_array: dummies = 0 is below 1}
    dummies-high      dummies    {resistors table segments {{8 10 rb_large}} dummies 5}
        {varactor_array: dummies = 5 is above 4}
    ring-width        ring_width {resistors table segments {{8 10 rb_large}} ring_width 0.295}
        {varactor_array: ring_width = 0.295 um is below 0.3 um*}
    ring-width-high   ring_width {resistors table segments {{8 10 rb_large}} ring_width 2.005}
        {varactor_array: ring_width = 2.005 um is above 2.000 um}
    resistor-wide     resistors  {resistors {rb_a {w 5.005 l 1.5}} segments {{8 10 rb_a}}}
        {varactor_array: resistors w = 5.005 um is above 5* um, for rb_a}
    resistor-long     resistors  {resistors {rb_a {w 0.5 l 50.005}} segments {{8 10 rb_a}}}
        {varactor_array: resistors l = 50.005 um is above 50* um, for rb_a}
}
foreach {name key params pattern} $varray_cases {
    test varray-param-$name "refused with the key $key: $params" {
        set result [varray_refusal $params]
        lassign $result code message
        expr {$code eq [list BELTANK PARAM varactor_array $key] && [string match $pattern $message]
              ? "refused" : $result}
    } refused
}

# just inside each limit
set varray_accepted {
    fingers-min  {resistors table segments {{2 10 rb_large}}}
    fingers-max  {resistors table segments {{200 10 rb_large}}}
    cap-min      {resistors table segments {{8 5 rb_large}}}
    cap-max      {resistors table segments {{28 75 rb_large}}}
    antenna      {resistors table segments {{10 40 rb_large}}}
    segments-max {resistors table segments {{2 5 rb_large} {2 5 rb_small} {2 5 rb_small} {2 5 rb_large}}}
    finger-row   {resistors table segments {{8 10 rb_large}} finger 1.02}
    finger-high  {resistors table segments {{8 10 rb_large}} finger 10}
    l-kit        {resistors table segments {{8 10 rb_large}} l 0.13}
    l-high       {resistors table segments {{8 10 rb_large}} l 10}
    dummies-max  {resistors table segments {{8 10 rb_large}} dummies 4}
    resistor-min {resistors {rb_a {w 0.5 l 0.5}} segments {{8 10 rb_a}}}
    ring-width   {resistors table segments {{8 10 rb_large}} ring_width 0.3}
    ring-width-max {resistors table segments {{8 10 rb_large}} ring_width 2}
    resistor-max {resistors {rb_a {w 5 l 50}} segments {{8 10 rb_a}}}
}
foreach {name params} $varray_accepted {
    test varray-limit-$name "accepted: $params" {
        varray_refusal $params
    } {no error}
}

# THE STUDY'S ARRAY
test varray-sample-params {layout/prim_varactor_array.tcl passes the study's four segments} {
    list {*}[dict get [varray_sample prim_varactor_array] segments]
} {{68 40 rb_large} {24 23 rb_small} {24 23 rb_small} {68 40 rb_large}}

test varray-ports {exactly the tank, tune, vss and one tap per segment} {
    lsort [dict keys [dict get [varray_plan [varray_sample prim_varactor_array]] ports]]
} {tankn tankp tap0 tap1 tap2 tap3 tune vss}

test varray-mirror {every shape has its mirror image about the centre on the same layer} {
    set plan [varray_plan [varray_sample prim_varactor_array]]
    varray_unmirrored [dict get $plan shapes] [varray_width $plan]
} 0

test varray-labels {taps and tune on the centre line, tankp to its left and tankn to its right} {
    set plan [varray_plan [varray_sample prim_varactor_array]]
    set width [varray_width $plan]
    set ports [dict get $plan ports]
    set result {}
    foreach name {tap0 tap1 tap2 tap3 tune} {
        lassign [dict get $ports $name] layer x0 y0 x1 y1
        lappend result $name $layer [expr {$x0 + $x1 == $width}]
    }
    lassign [dict get $ports tankp] layer x0 y0 x1 y1
    lappend result tankp $layer [expr {2 * $x1 <= $width}]
    lassign [dict get $ports tankn] layer x0 y0 x1 y1
    lappend result tankn $layer [expr {2 * $x0 >= $width}]
} {tap0 m3 1 tap1 m3 1 tap2 m3 1 tap3 m3 1 tune m4 1 tankp m7 1 tankn m7 1}

test varray-resistors {eight rppd placed in mirrored pairs at the same height} {
    varray_resistors [varray_plan [varray_sample prim_varactor_array]] [varray_table]
} {8 8 {rb_large rb_small rb_small rb_large}}

test varray-taps {each tap lies between the capacitor below it and its own capacitor} {
    set plan [varray_plan [varray_sample prim_varactor_array]]
    set width [varray_width $plan]
    set floor 0
    set result {}
    set index 0
    foreach mim [varray_by_height [varray_layer $plan mimcap]] {
        if {![varray_left $width $mim]} continue
        lassign [dict get $plan ports tap$index] layer x0 y0 x1 y1
        lappend result [expr {$y0 > $floor && $y1 < [lindex $mim 2]}]
        set floor [lindex $mim 4]
        incr index
    }
    set result
} {1 1 1 1}

test varray-slits {no TopMetal2 is wider than 30 um, the bus takes the smaller capacitor's 23 um} {
    varray_widest_m7 [varray_plan [varray_sample prim_varactor_array]]
} {23000 23000}

test varray-mim {each MIM is the requested square, in Metal5 by 0.6 um (MIM.c), under TopMetal1} {
    set result {}
    foreach mim [varray_mims [varray_plan [varray_sample prim_varactor_array]]] {
        lassign $mim x y margin covered
        lappend result [expr {$x / 1000}] [expr {$y / 1000}] [expr {$margin >= 600}] $covered
    }
    set result
} {40 40 1 1 40 40 1 1 23 23 1 1 23 23 1 1 23 23 1 1 23 23 1 1 40 40 1 1 40 40 1 1}

test varray-fingers {each row holds its fingers and one dummy at each end, on both sides} {
    varray_rows [varray_plan [varray_sample prim_varactor_array]] 2500
} {{70 26 26 70} {70 26 26 70}}

# THE SECOND SAMPLE
test varray-second-params {layout/prim_varactor_array_2.tcl: two segments, 2 um fingers of 0.4 um} {
    set params [varray_sample prim_varactor_array_2]
    list [dict get $params finger] [dict get $params l] [llength [dict get $params segments]]
} {2.0 0.4 2}

test varray-second-ports {the second sample has tap0 and tap1 only} {
    lsort [dict keys [dict get [varray_plan [varray_sample prim_varactor_array_2]] ports]]
} {tankn tankp tap0 tap1 tune vss}

test varray-second-geometry {the second sample is mirrored, with its rows and squares} {
    set plan [varray_plan [varray_sample prim_varactor_array_2]]
    list [varray_unmirrored [dict get $plan shapes] [varray_width $plan]] \
        [varray_rows $plan 2000] [lmap mim [varray_mims $plan] {lindex $mim 0}] \
        [varray_widest_m7 $plan]
} {0 {{34 18} {34 18}} {20000 20000 12000 12000} {12000 12000}}

# SMALLEST CAPACITOR AND WIDEST RESISTOR IN BOTH ORDERS
foreach {name segments} {
    large-first {{16 40 rb_large} {8 23 rb_small}}
    small-first {{8 23 rb_small} {16 40 rb_large}}
} {
    test varray-bus-$name "the tank bus takes the smaller capacitor: $segments" {
        set plan [varray_plan [list resistors table segments $segments]]
        list [varray_widest_m7 $plan] [varray_bus_outside $plan]
    } {{23000 23000} 0}
}

test varray-slits-28 {at 28 um capacitors the bus is 28 um} {
    varray_widest_m7 [varray_plan {resistors table segments {{8 28 rb_large}}}]
} {28000 28000}

set varray_mixed {rb_a {w 0.5 l 1.5} rb_b {w 2 l 4}}
foreach {name segments} {
    narrow-first {{8 10 rb_a} {8 10 rb_b}}
    wide-first   {{8 10 rb_b} {8 10 rb_a}}
} {
    test varray-lane-$name "the widest resistor sets the 6 um lane: $segments" {
        set plan [varray_plan [list resistors $varray_mixed segments $segments]]
        list [varray_resistor_clearance $plan $varray_mixed] \
            [lrange [varray_resistors $plan $varray_mixed] 0 1] \
            [varray_unmirrored [dict get $plan shapes] [varray_width $plan]]
    } {3000 {4 4} 0}
}

# GATE AND TAP ON METAL2
# A wide finger's gate track and the shortest rppd put the tap's pad right under the track.
set varray_short {r {w 0.5 l 0.5}}
foreach finger {10 2.5 1.02} {
    test varray-gate-apart-$finger "finger $finger, one segment on a 0.5 um by 0.5 um rppd: each gate's Metal2 holds no tap pad and keeps 0.24 um to other Metal2" {
        set plan [varray_plan [list resistors $varray_short finger $finger l 0.5 segments {{2 5 r}}]]
        lmap net {gp0 gn0} {varray_gate_clash $plan $net $varray_short}
    } {{0 0} {0 0}}
}

test varray-gate-apart-sample {layout/prim_varactor_array.tcl: each of the eight gates' Metal2 holds no tap pad and keeps 0.24 um to other Metal2} {
    set params [varray_sample prim_varactor_array]
    set plan [varray_plan $params]
    lsort -unique [lmap net [dict get $plan nets] {
        varray_gate_clash $plan [lindex $net 0] [dict get $params resistors]
    }]
} {{0 0}}

test varray-check-gate-old-track {with the old full-width track at finger 10 the gate holds the tap pad} {
    set plan [varray_plan [list resistors $varray_short finger 10 l 0.5 segments {{2 5 r}}]]
    set plan [varray_old_track [varray_old_track $plan gp0] gn0]
    lmap net {gp0 gn0} {expr {[lindex [varray_gate_clash $plan $net $varray_short] 0] > 0}}
} {1 1}

# CHECKS OF THE CHECKS
test varray-check-mirror {a lone shape is found, and an empty plan fails} {
    set plan [varray_plan {resistors table segments {{8 10 rb_large}}}]
    set shapes [dict get $plan shapes]
    list [varray_unmirrored [concat $shapes {{m1 0 0 5 5}}] [varray_width $plan]] \
        [catch {varray_unmirrored {} 1000}]
} {1 1}

test varray-check-missing {a plan without MIM or TopMetal2 fails its checks} {
    set plan {shapes {{m1 0 0 5 5}} size {5 5}}
    list [catch {varray_mims $plan}] [catch {varray_widest_m7 $plan}]
} {1 1}

test varray-check-groups {a shared edge or corner joins, 5 nm apart does not, an empty or inverted shape fails} {
    list [llength [varray_groups {{m2 0 0 10 10} {m2 10 0 20 10} {m2 20 10 30 20}}]] \
        [llength [varray_groups {{m2 0 0 10 10} {m2 15 0 20 10}}]] \
        [catch {varray_groups {}}] [catch {varray_groups {{m2 10 0 0 10}}}]
} {1 2 1 1}

test varray-check-space {space across an edge and across a corner} {
    list [varray_space {0 0 10 10} {13 0 20 10}] [varray_space {0 0 10 10} {13 14 20 20}] \
        [varray_space {0 0 10 10} {10 10 20 20}]
} {3.0 5.0 0.0}

# A gate track and the Metal2 over the lower pad of an rppd whose body has its lower left
# corner at (1300, 600).
proc varray_clash_plan {tap_x0} {
    dict create nets {{gp0 m2 0 0 300 1000}} resistors {{r 1300 600}} \
        shapes [list {m2 0 0 1000 1000} [list m2 $tap_x0 0 [expr {$tap_x0 + 600}] 600]]
}

test varray-check-clash {a tap pad 0.24 um from the gate passes, 0.235 um is near, touching is held} {
    set table {r {w 0.5 l 0.5}}
    lmap x0 {1240 1235 1000} {varray_gate_clash [varray_clash_plan $x0] gp0 $table}
} {{0 0} {0 1} {1 0}}

test varray-check-clash-missing {no such net, no Metal2, no tap pad or no resistor in the table fails} {
    set table {r {w 0.5 l 0.5}}
    set plan [varray_clash_plan 1240]
    list [catch {varray_gate_clash $plan gn0 $table}] \
        [catch {varray_gate_clash [dict replace $plan shapes {{m1 0 0 5 5}}] gp0 $table}] \
        [catch {varray_gate_clash [dict replace $plan resistors {{r 9000 600}}] gp0 $table}] \
        [catch {varray_gate_clash $plan gp0 {q {w 0.5 l 0.5}}}] \
        [catch {varray_old_track $plan gp0}]
} {1 1 1 1 1}

test varray-check-doc-table {a table under its heading is read, a missing heading or table fails} {
    set text "# A\n\n## B\n\n```\n| not | a | table |\n```\n\n| k | v |\n|---|---|\n| a | 1 |\n| b | 2 |\n\n| x | y |\n"
    list [varray_doc_table $text "## B"] [catch {varray_doc_table $text "## C"}] \
        [catch {varray_doc_table "## B\n\ntext\n\n## C\n\n| k | v |\n|---|---|\n| a | 1 |\n" "## B"}] \
        [catch {varray_doc_table "## B\n\n| k | v |\n| a | 1 |\n" "## B"}]
} {{{a 1} {b 2}} 1 1 1}

test varray-check-doc-defaults {defaults with and without a unit are read, a row without one is passed over} {
    list [varray_doc_defaults {{finger w {1.02 to 10 um, default 2.5 um}} {dummies d {1 to 4, default 1}} {segments s {1 to 4}}}] \
        [catch {varray_doc_defaults {{segments s {1 to 4}}}}] [catch {varray_doc_defaults {{finger {default 2.5}}}}] \
        [catch {varray_doc_defaults {}}]
} {{finger 2.5 dummies 1} 1 1 1}

test varray-check-doc-area {one area is read from a cell, none or two fail} {
    list [varray_doc_area {the tank study's banks, 26546 um2}] [varray_doc_area {4438.2 um2}] \
        [catch {varray_doc_area {second point}}] [catch {varray_doc_area {12 um2 and 13 um2}}] \
        [catch {varray_doc_area {x4438.2 um2}}]
} {26546 4438.2 1 1 1}

test varray-check-area-matches {4680.49 um2 reads as 4680 and 4680.51 um2 does not, at one decimal 4680.5 both} {
    list [varray_area_matches 4680 1000 4680490] [varray_area_matches 4680 1000 4680510] \
        [varray_area_matches 4680.5 1000 4680490] [varray_area_matches 4680.5 1000 4680510] \
        [catch {varray_area_matches 4680.x 1000 1000}] [catch {varray_area_matches {} 1000 1000}]
} {1 0 1 1 1 1}

test varray-check-sample {a layout script that is missing or draws no varactor_array fails} {
    list [catch {varray_sample prim_none}] [catch {varray_sample prim_xpair_n}]
} {1 1}

# RESISTOR TABLE
# The table gains rows as samples are added, so only the two rows of the study are pinned.
test varray-table-good {the project's table reads rb_large and rb_small, each with w and l} {
    set table [varray_table]
    list [dict get $table rb_large] [dict get $table rb_small] \
        [lsort -unique [lmap {name entry} $table {dict keys $entry}]]
} {{w 0.5 l 1.5} {w 0.5 l 4.6} {{w l}}}

test varray-table-limits {w and l of 0.5 um, w of 5 um and l of 50 um are read} {
    beltank::resistor_table [file join $root tests cases resistors_limits.txt]
} {rb_min {w 0.5 l 0.5} rb_max {w 5 l 50}}

test varray-table-missing {a missing table fails} {
    set path [file join $root tests cases resistors_none.txt]
    catch {beltank::resistor_table $path} message
    expr {$message eq "resistor table: cannot read $path" ? "fails" : $message}
} fails

foreach {name expected} {
    short    {line 3 needs name w l, got 'rb_b 0.5'}
    garbled  {line 1 needs name w l, got 'rb_a 0.5 \{1.5'}
    bad_name {line 1 has a bad or repeated name 'Rb_a'}
    repeated {line 2 has a bad or repeated name 'rb_a'}
    narrow   {line 1: w = '0.495' must be a number from 0.5 to 5 um}
    wide     {line 1: w = '5.005' must be a number from 0.5 to 5 um}
    long     {line 1: l = '50.005' must be a number from 0.5 to 50 um}
    text     {line 1: l = 'long' must be a number from 0.5 to 50 um}
    empty    {holds no resistor}
} {
    test varray-table-[string map {_ -} $name] "tests/cases/resistors_$name.txt fails" {
        set path [file join $root tests cases resistors_$name.txt]
        if {[catch {beltank::resistor_table $path} message]} {
            set message [regsub {^resistor table: \S+ } $message {}]
            expr {[string match $expected $message] ? "fails" : $message}
        } else {
            set message "read as $message"
        }
    } fails
}

# The tank bus is as wide as the segments' own TopMetal2, at most 28 um, whatever the
# capacitors.
test varray-slits-75 {with 75 um capacitors no TopMetal2 is wider than 28 um} {
    varray_widest_m7 [varray_plan {resistors table segments {{28 75 rb_large}}}]
} {28000 28000}

test varray-resistor-entry {a resistors entry without l is refused as a parameter} {
    lrange [lindex [varray_refusal {resistors {rb_a {w 0.5}} segments {{8 10 rb_a}}}] 0] 0 2
} {BELTANK PARAM varactor_array}

# DOCUMENTED DEFAULTS
test varray-doc-defaults {doc/primitives.md gives each default of varactor_array as the code has it} {
    set documented [varray_doc_defaults [varray_doc_table [varray_doc_text primitives.md] "## varactor_array"]]
    set differences {}
    dict for {key value} $beltank::varactor_defaults {
        if {![dict exists $documented $key]} {
            lappend differences "$key $value not documented"
        } elseif {[dict get $documented $key] != $value} {
            lappend differences "$key [dict get $documented $key] documented, $value in the code"
        }
    }
    dict for {key value} $documented {
        if {![dict exists $beltank::varactor_defaults $key]} {
            lappend differences "$key documented with default $value, none in the code"
        }
    }
    set differences
} {}

# EXTRACTED FINGERS
foreach {name line expected} {
    merged   "X9 tune g tune vss sg13_lv_nmos ad=0.475p pd=2.88u as=0 ps=0 w=2.5u l=0.5u M=68"
             "X9 tune g tune vss sg13_lv_nmos w=170u l=0.5u ng=68"
    single   "X3 d g s b sg13_lv_pmos w=4u l=0.13u M=1"
             "X3 d g s b sg13_lv_pmos w=4u l=0.13u ng=1"
    lower    "X4 d g s b sg13_lv_nmos w=1.5u l=0.13u m=3"
             "X4 d g s b sg13_lv_nmos w=4.5u l=0.13u ng=3"
    resistor "X0 a b vss rppd l=1.5u w=0.5u"
             "X0 a b vss rppd l=1.5u w=0.5u"
    no-m     "X5 d g s b sg13_lv_nmos w=2u l=0.13u"
             "X5 d g s b sg13_lv_nmos w=2u l=0.13u"
    capacitor "C12 tankp vss 28.57f"
             "C12 tankp vss 28.57f"
} {
    test fold-$name "fingers folded: $line" {beltank::fold_fingers $line} $expected
}

foreach {name line} {
    both     "X9 d g s b sg13_lv_nmos w=2.5u l=0.5u ng=2 M=68"
    garbled  "X9 d g s b sg13_lv_nmos w=2.5u l=0.5u M=6x"
    units    "X9 d g s b sg13_lv_nmos w=2.5e-6 l=0.5u M=68"
} {
    test fold-refused-$name "refused: $line" -body {
        beltank::fold_fingers $line
    } -returnCodes error -match glob -result {fold_fingers: *}
}

# TANK
proc tank_params {fixed} {
    set spirals [beltank::spiral_table [file join $::root layout spirals.txt]]
    return [list spiral [dict merge [dict get $spirals spiral_4n1] {gds none}] \
        resistors [varray_table] fixed $fixed segments {{68 40 rb_large} {24 23 rb_small}}]
}

test tank-ports {the tank's ports and its gate nets} {
    set plan [beltank::tank_plan [tank_params 25.2]]
    list [lsort [dict keys [dict get $plan ports]]] [lsort [lmap net [dict get $plan nets] {lindex $net 0}]]
} {{ct tankn tankp tap0 tap1 tune vss} {gn0 gn1 gp0 gp1}}

# the fixed capacitor is the lowest MIM of the plan
proc tank_fixed {plan} {
    set lowest ""
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] eq "mimcap" && ($lowest eq "" || [lindex $shape 2] < [lindex $lowest 2])} {
            set lowest $shape
        }
    }
    return [lrange $lowest 1 end]
}

test tank-fixed {the fixed capacitor's MIM is the requested square} {
    lassign [tank_fixed [beltank::tank_plan [tank_params 25.2]]] x0 y0 x1 y1
    list [expr {$x1 - $x0}] [expr {$y1 - $y0}]
} {25200 25200}

# The centre lane between the tank buses holds no Metal5 or TopMetal2 at or below the
# array's bottom, for the tap, tune and centre-tap lines of the cell above; both buses end
# at the bridge's lower edge, the tank's lowest shape.
foreach fixed {5 25.2 75} {
    test tank-lane-$fixed "a $fixed um fixed capacitor leaves the lane free and the buses end at the bottom" -body {
        set plan [beltank::tank_plan [tank_params $fixed]]
        lassign [tank_fixed $plan] - - - fy1
        set bottom [tcl::mathfunc::min {*}[lmap shape [dict get $plan shapes] {lindex $shape 2}]]
        set ends [lsort -real -index 0 [lmap shape [dict get $plan shapes] {
            lassign $shape layer x0 y0 x1 y1
            if {$layer ne "m7" || $y0 != $bottom} continue
            list $x0 $x1
        }]]
        lassign $ends left right
        set lane0 [lindex $left 1]
        set lane1 [lindex $right 0]
        set in_lane 0
        foreach shape [dict get $plan shapes] {
            lassign $shape layer x0 y0 x1 y1
            if {$layer in {m5 m7} && $y0 < $fy1 && $x1 > $lane0 && $x0 < $lane1} {incr in_lane}
        }
        list [llength $ends] [expr {$lane0 == -$lane1 && $lane1 > 0}] $in_lane
    } -result {2 1 0}
}

test tank-bridge {the bottom plate's bridge crosses the lane on TopMetal1 and ends under the tankn bus} {
    set plan [beltank::tank_plan [tank_params 25.2]]
    set bottom [tcl::mathfunc::min {*}[lmap shape [dict get $plan shapes] {lindex $shape 2}]]
    set bridges {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "m6" && $y0 == $bottom} {lappend bridges $shape}
        if {$layer eq "m7" && $y0 == $bottom && $x0 > 0} {set tankn [list $x0 $x1]}
    }
    lassign [lindex $bridges 0] - x0 - x1 -
    list [llength $bridges] [expr {$x0 < 0}] [expr {$x1 == [lindex $tankn 1]}]
} {1 1 1}

foreach {name fixed pattern} {
    small  4.995 {tank: fixed = 4.995 um is below 5 um*}
    large  75.005 {tank: fixed = 75.005 um is above 75 um*}
} {
    test tank-refused-$name "fixed $fixed refused" -body {
        beltank::tank_plan [tank_params $fixed]
    } -returnCodes error -match glob -result $pattern
}
