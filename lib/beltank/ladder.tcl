# RESISTOR LADDER
# A series chain of the kit's rppd, side by side in the PCell's orientation with their
# bodies bottom-aligned. Neighbours are joined at the top and the bottom in turn, so the
# chain runs up the first resistor, down the second and so on. The first resistor's lower
# end runs into the p ring, which carries the bottom net's label.

namespace eval beltank {
    variable ladder_defaults {ring_width 0.5}
}

namespace eval beltank::ladder {
    # Wires are sized for 1.2 mA, twice the bias ladder's 0.6 mA, at half the kit's limits
    # for 105 C, which we take for 125 C. Metal1 at 0.5 mA/um then needs 2.4 um.
    variable wire 2400
    variable pad_low -430       ;# the PCell's Metal1 pads, from its body
    variable pad_high 130
    variable pad_height 300
    variable pad_inset 20
    variable outline 200        ;# EXTBlock and SalBlock beyond the body's sides
    variable outline_end 610    ;# EXTBlock beyond the body's ends
    variable gap 600            ;# between neighbouring columns
    variable ring_gap 500
    variable count_max 8
    # rppd carries 1.2 mA/um at 105 C, so 1.2 mA at half of it needs 2 um
    variable w_min 2000
    variable w_max 5000
    variable l_min 500
    variable l_max 50000
}

# PARAMETERS
proc beltank::ladder::check {params} {
    set params [beltank::take ladder $params {resistors chain nets} $beltank::ladder_defaults]
    set resistors [dict get $params resistors]
    if {[catch {dict size $resistors}]} {
        beltank::fail ladder resistors "must be a dict of name and {w l}, got '$resistors'"
    }
    set chain [dict get $params chain]
    variable count_max
    if {[catch {llength $chain} count] || $count < 1 || $count > $count_max} {
        beltank::fail ladder chain "must list 1 to $count_max resistor names from the bottom, got '$chain'"
    }

    # the chain's resistors
    set sizes {}
    foreach name $chain {
        if {![dict exists $resistors $name]} {
            beltank::fail ladder chain "names '$name', which resistors does not hold"
        }
        set entry [dict get $resistors $name]
        if {[catch {dict size $entry}] || ![dict exists $entry w] || ![dict exists $entry l]} {
            beltank::fail ladder resistors "entry '$name' must be a dict of w and l, got '$entry'"
        }
        lappend sizes [size $name [dict get $entry w] [dict get $entry l]]
    }

    # one net a node, from the bottom
    set nets [dict get $params nets]
    if {[catch {llength $nets} given] || $given != $count + 1} {
        beltank::fail ladder nets "must list [expr {$count + 1}] names, one a node from the bottom, got '$nets'"
    }
    foreach net $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            beltank::fail ladder nets "has '$net', which is not a plain net name"
        }
        if {[llength [lsearch -all -exact $nets $net]] > 1} {
            beltank::fail ladder nets "names '$net' twice, which would short the chain"
        }
    }

    set ring_width [beltank::length ladder ring_width [dict get $params ring_width] \
                        $beltank::rule::ring_min "the width that holds a contact row"]
    if {$ring_width > $beltank::rule::ring_max} {
        beltank::fail ladder ring_width "= [dict get $params ring_width] um is above [beltank::um $beltank::rule::ring_max] um"
    }
    return [dict create chain $chain sizes $sizes nets $nets ring_width $ring_width]
}

proc beltank::ladder::size {name w l} {
    variable w_min
    variable w_max
    variable l_min
    variable l_max
    set result {}
    foreach key {w l} value [list $w $l] min [list $w_min $l_min] max [list $w_max $l_max] {
        if {[catch {beltank::length ladder resistors $value 0} nm options]} {
            return -options $options "[string map [list "resistors =" "resistors $key ="] $nm], for $name"
        }
        if {$nm < $l_min} {
            beltank::fail ladder resistors "$key = $value um is below 0.5 um, the kit's minimum, for $name"
        }
        if {$nm < $min} {
            beltank::fail ladder resistors "$key = $value um is below 2 um, the width that carries 1.2 mA at half the kit's 1.2 mA/um, for $name"
        }
        if {$nm > $max} {
            beltank::fail ladder resistors "$key = $value um is above [beltank::um $max] um, for $name"
        }
        lappend result $nm
    }
    return $result
}

# GEOMETRY
# A column's Metal1 is the PCell's pad, widened to the wire where the pad is narrower.
proc beltank::ladder::column {x w} {
    variable wire
    variable pad_inset
    variable outline
    set m0 [expr {$x + $pad_inset}]
    set m1 [expr {$x + $w - $pad_inset}]
    set extra [expr {$wire - ($m1 - $m0)}]
    if {$extra > 0} {
        set m0 [expr {$m0 - [beltank::snap_down [expr {$extra / 2}]]}]
        set m1 [expr {$m0 + $wire}]
    }
    return [dict create x $x w $w metal [list $m0 $m1] \
                extent [list [expr {min($m0, $x - $outline)}] [expr {max($m1, $x + $w + $outline)}]]]
}

proc beltank::ladder_plan {params} {
    upvar #0 beltank::ladder::wire wire beltank::ladder::gap gap \
        beltank::ladder::pad_low pad_low beltank::ladder::pad_high pad_high \
        beltank::ladder::pad_height pad_height beltank::ladder::ring_gap ring_gap \
        beltank::ladder::outline_end outline_end
    set checked [ladder::check $params]
    set chain [dict get $checked chain]
    set sizes [dict get $checked sizes]
    set nets [dict get $checked nets]
    set count [llength $chain]

    # columns from the left, the first resistor at the bottom of the chain
    set columns {}
    set next 0
    foreach item $sizes {
        lassign $item w l
        set trial [ladder::column 0 $w]
        set x [expr {$next - [lindex [dict get $trial extent] 0]}]
        set column [ladder::column $x $w]
        dict set column l $l
        lappend columns $column
        set next [expr {[lindex [dict get $column extent] 1] + $gap}]
    }

    # Node k joins resistors k-1 and k, at their upper ends where k is odd and at their
    # lower ends where it is even. The wire over an end starts at the pad's inner edge.
    set low_top [expr {$pad_low + $pad_height}]
    set low_bottom [expr {$low_top - $wire}]
    set shapes {}
    set wires {}
    for {set node 1} {$node <= $count} {incr node} {
        set ends [list [expr {$node - 1}]]
        if {$node < $count} {
            lappend ends $node
        }
        set x0 [lindex [dict get [lindex $columns [lindex $ends 0]] metal] 0]
        set x1 [lindex [dict get [lindex $columns [lindex $ends end]] metal] 1]
        if {$node % 2 == 0} {
            set band [list m1 $x0 $low_bottom $x1 $low_top]
            lappend shapes $band
        } else {
            set high [tcl::mathfunc::max {*}[lmap end $ends {dict get [lindex $columns $end] l}]]
            set y0 [expr {$high + $pad_high}]
            set band [list m1 $x0 $y0 $x1 [expr {$y0 + $wire}]]
            lappend shapes $band
            foreach end $ends {
                set column [lindex $columns $end]
                if {[dict get $column l] < $high} {
                    lassign [dict get $column metal] m0 m1
                    lappend shapes [list m1 $m0 [expr {[dict get $column l] + $pad_high}] $m1 [expr {$y0 + $wire}]]
                }
            }
        }
        lappend wires $band
    }

    # ring around the columns and their wires
    set boxes $shapes
    foreach column $columns {
        lassign [dict get $column extent] e0 e1
        lappend boxes [list box $e0 -$outline_end $e1 [expr {[dict get $column l] + $outline_end}]]
    }
    lassign [beltank::bbox $boxes] bx0 by0 bx1 by1
    set ring_box [list [expr {$bx0 - $ring_gap}] [expr {$by0 - $ring_gap}] \
                      [expr {$bx1 + $ring_gap}] [expr {$by1 + $ring_gap}]]
    set ring_width [dict get $checked ring_width]
    set ring [beltank::ring_plan p $ring_box $ring_width]
    set shapes [concat [dict get $ring shapes] $shapes]

    # bottom net: the first resistor's lower end down through the ring
    lassign [dict get [lindex $columns 0] metal] m0 m1
    set ring_y1 [lindex $ring_box 1]
    set ring_y0 [expr {$ring_y1 - $ring_width}]
    lappend shapes [list m1 $m0 $ring_y0 $m1 $low_top]
    set labels [list [list [lindex $nets 0] m1 $m0 $ring_y0 $m1 $ring_y1]]
    foreach net [lrange $nets 1 end] band $wires {
        lappend labels [concat $net $band]
    }

    # resistors at the lower left of their bodies
    set placed {}
    foreach name $chain column $columns {
        lappend placed [list $name [dict get $column x] 0]
    }

    # to the origin
    lassign [beltank::bbox $shapes] x0 y0 x1 y1
    set dx [expr {-$x0}]
    set dy [expr {-$y0}]
    set shapes [beltank::shift $shapes $dx $dy]
    set labels [beltank::shift $labels $dx $dy 2]
    set ring_box [lrange [lindex [beltank::shift [list [concat box $ring_box]] $dx $dy] 0] 1 end]
    set placed [lmap item $placed {
        lassign $item name x y
        list $name [expr {$x + $dx}] [expr {$y + $dy}]
    }]
    set ports [dict create]
    foreach label $labels {
        dict set ports [lindex $label 0] [lrange $label 1 end]
    }
    return [dict create shapes $shapes labels $labels ports $ports resistors $placed \
                ring_box $ring_box size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]]
}

# DRAWING
# gds names the folder that holds each resistor's PCell as NAME.gds.
proc beltank::ladder {cell params {gds build/pcell}} {
    set plan [ladder_plan $params]
    set names [lsort -unique [lmap resistor [dict get $plan resistors] {lindex $resistor 0}]]
    foreach name $names {
        set file [file join $gds $name.gds]
        if {![file readable $file]} {
            fail ladder resistors "'$name' has no PCell at $file (make layout writes it)"
        }
    }
    draw_with_pcells $cell $plan [dict get $plan resistors] $gds
    return [summary $plan]
}
