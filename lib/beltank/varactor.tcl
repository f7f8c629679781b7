# VARACTOR ARRAY
# Two mirrored banks of sg13_lv_nmos inversion-mode varactors. Each segment of a side is a
# finger row with drain and source on tune, its gate on the top plate (TopMetal1) of a
# cap_cmim whose bottom plate (Metal5) rises through a tab to that side's tank bus on
# TopMetal2, and an rppd from the gate to the segment's tap. The bottom plate's larger
# capacitance to the substrate then loads the tank, where the fixed capacitor absorbs it,
# and not the gate, where it would shorten the tuning range. The p side is on the left,
# the n side is its mirror image, and tune, the taps and the substrate ties are shared.

namespace eval beltank {
    variable varactor_defaults {finger 2.5 l 0.5 dummies 1 ring_width 0.5}
}

namespace eval beltank::varactor {
    variable gap 1000           ;# between a row's ring, its resistor and its capacitor
    variable stack 300          ;# half width of the pads of a via stack
    variable via 200
    variable plate 600          ;# Metal5 around the MIM (MIM.c)
    variable vmim 360           ;# MIM around its Vmim field (MIM.d)
    variable top_via 500        ;# metal around a TopVia1 or TopVia2 field
    variable big 850            ;# half width of the Metal5 and TopMetal1 pads around TopVia1 (TM1.a 1.64 um)
    variable tab_clear 2000     ;# tab's TopMetal1 island to the top plate (TM1 space 1.64 um)
    variable island 3000
    variable line 500           ;# tap lines on Metal3 and tune lines on Metal4
    variable centre 6000        ;# lane between the two sides
    variable spine 1000         ;# Metal1 of vss and Metal4 of tune
    variable rise 2000          ;# between segments
    variable cap_min 5000
    variable cap_max 75000      ;# 5625 um2, the kit's largest single MIM (MIM.g)
    variable bus_max 28000      ;# TopMetal2 wider than 30 um needs slits (Slt.c)
    variable resistor_w_max 5000
    variable resistor_l_max 50000
    variable antenna_max 180    ;# TopMetal1 on a gate over the gate's area; the kit's limit of 200 less the lower metals
}

# RESISTOR TABLE
# One rppd a line: name w l, in um; '#' starts a comment.
proc beltank::resistor_table {path} {
    return [read_table $path resistor {w l} {apply {{entry} {
        foreach key {w l} {
            set value [dict get $entry $key]
            set max [expr {[set beltank::varactor::resistor_${key}_max] / 1000}]
            if {![beltank::decimal $value] || $value < 0.5 || $value > $max} {
                return "$key = '$value' must be a number from 0.5 to $max um"
            }
        }
        return ""
    }}}]
}

# The rppd PCell's two Metal1 pads, relative to its origin at the lower left of the body.
proc beltank::varactor::resistor_pads {w l} {
    return [dict create \
        low [list 20 -430 [expr {$w - 20}] -130] \
        high [list 20 [expr {$l + 130}] [expr {$w - 20}] [expr {$l + 430}]] \
        outline [list -200 -610 [expr {$w + 200}] [expr {$l + 610}]]]
}

proc beltank::varactor::pad {layers x y} {
    variable stack
    variable via
    set shapes {}
    foreach layer $layers {
        if {[string match via* $layer]} {
            lappend shapes [list $layer [expr {$x - $via / 2}] [expr {$y - $via / 2}] \
                                [expr {$x + $via / 2}] [expr {$y + $via / 2}]]
        } else {
            lappend shapes [list $layer [expr {$x - $stack}] [expr {$y - $stack}] \
                                [expr {$x + $stack}] [expr {$y + $stack}]]
        }
    }
    return $shapes
}

# A track of the finished row: the Metal2 shape whose height matches the label's.
proc beltank::varactor::track {row net} {
    lassign [dict get $row ports $net] layer x0 y0 x1 y1
    foreach shape [dict get $row shapes] {
        lassign $shape name a b c d
        if {$name eq "m2" && $b == $y0 && $d == $y1 && $c - $a > $x1 - $x0} {
            return [list $a $b $c $d]
        }
    }
    error "varactor: no $net track in the row"
}

# One segment of the p side, with the inner edge of its row at x = 0 and the row's ring
# bottom at y = 0. Returns shapes, the resistor's origin, and the heights of its lines.
proc beltank::varactor::segment {row cap resistor bus} {
    variable gap
    variable stack
    variable plate
    variable vmim
    variable top_via
    variable big
    variable tab_clear
    variable island
    lassign [dict get $row size] row_w row_h
    set dx [expr {-$row_w}]
    set shapes [beltank::shift [dict get $row shapes] $dx 0]
    lassign [track $row g] g0 gy0 g1 gy1
    lassign [track $row tune] t0 ty0 t1 ty1
    set g1 [expr {$g1 + $dx}]
    set t1 [expr {$t1 + $dx}]
    set gate_y [beltank::snap_down [expr {($gy0 + $gy1) / 2}]]
    set tune_y [beltank::snap_down [expr {($ty0 + $ty1) / 2}]]

    # resistor beyond the row, its upper pad on the gate track's height
    lassign [dict get $resistor w] w
    set l [dict get $resistor l]
    set pads [resistor_pads $w $l]
    set rx [expr {$gap + 200}]
    set ry [expr {$gate_y - $l - 280}]
    lassign [dict get $pads high] a b c d
    set high_x [beltank::snap_down [expr {$rx + ($a + $c) / 2}]]
    lassign [dict get $pads low] a b c d
    set low_x [beltank::snap_down [expr {$rx + ($a + $c) / 2}]]
    set low_y [beltank::snap_down [expr {$ry + ($b + $d) / 2}]]

    # gate: track to the resistor on Metal2, and up to the capacitor's top plate. Beyond the
    # row the track narrows to the via pad where a wide finger's track would come within the
    # wide-line space of the pad on the resistor's lower end, below it.
    set low 0
    set high 0
    if {$gy0 - ($low_y + $stack) < $beltank::rule::m2_wide_space} {
        set low [expr {$gate_y - $stack - $gy0}]
        set high [expr {$gate_y + $stack - $gy1}]
    }
    lappend shapes [list m2 [expr {$g1 - 400}] [expr {$gy0 + $low}] [expr {$high_x + $stack}] [expr {$gy1 + $high}]]
    lappend shapes {*}[pad {via1} $high_x $gate_y]
    set stack_x [expr {$g1 - $big - 200}]
    lappend shapes {*}[pad {via2 m3 via3 m4 via4} $stack_x $gate_y]
    lappend shapes [list m5 [expr {$stack_x - $big}] [expr {$gate_y - $big}] [expr {$stack_x + $big}] [expr {$gate_y + $big}]]
    lappend shapes [list via5 [expr {$stack_x - $big + $top_via}] [expr {$gate_y - $big + $top_via}] \
                        [expr {$stack_x + $big - $top_via}] [expr {$gate_y + $big - $top_via}]]

    # tune: up to Metal4 at the track's inner end
    set tune_x [expr {$t1 - $stack - 200}]
    lappend shapes {*}[pad {via2 m3 via3 m4} $tune_x $tune_y]

    # tap: the resistor's lower pad up to Metal3
    lappend shapes {*}[pad {via1 m2 via2 m3} $low_x $low_y]

    # capacitor above the row, the gate's TopMetal1 rising from the stack into the MIM
    set side [expr {$plate + $cap + $plate}]
    set px1 [expr {$stack_x + $big + $plate}]
    set px0 [expr {$px1 - $side}]
    set py0 [expr {$row_h + $gap}]
    set py1 [expr {$py0 + $side}]
    lappend shapes [list m5 $px0 $py0 $px1 $py1]
    set m0 [expr {$px0 + $plate}]
    set m1 [expr {$py0 + $plate}]
    set m2 [expr {$px1 - $plate}]
    set m3 [expr {$py1 - $plate}]
    lappend shapes [list mimcap $m0 $m1 $m2 $m3]
    lappend shapes [list mimcc [expr {$m0 + $vmim}] [expr {$m1 + $vmim}] [expr {$m2 - $vmim}] [expr {$m3 - $vmim}]]
    lappend shapes [list m6 $m0 $m1 $m2 $m3]
    lappend shapes [list m6 [expr {$stack_x - $big}] [expr {$gate_y - $big}] [expr {$stack_x + $big}] $m1]

    # tab: the bottom plate up to a TopMetal1 island under the bus, and to TopMetal2
    set b0 [expr {$m2 - $bus}]
    set i0 [expr {$m3 + $tab_clear}]
    set i1 [expr {$i0 + $island}]
    lappend shapes [list m5 $b0 [expr {$py1 - 100}] $px1 [expr {$i1 + $top_via}]]
    lappend shapes [list m6 $b0 $i0 $m2 $i1]
    lappend shapes [list via5 [expr {$b0 + $top_via}] [expr {$i0 + $top_via}] [expr {$m2 - $top_via}] [expr {$i1 - $top_via}]]
    lappend shapes [list via6 [expr {$b0 + $top_via}] [expr {$i0 + $top_via}] [expr {$m2 - $top_via}] [expr {$i1 - $top_via}]]
    set m3 [expr {$i1 + $top_via - $plate}]
    set gate_metal [expr {double($m2 - $m0) * ($m3 - $m1) + 2.0 * $big * ($m1 - $gate_y + $big)}]
    return [dict create shapes $shapes resistor [list $rx $ry] width $w top $m3 gate_metal $gate_metal \
                gate [list m2 [expr {$g1 - 400}] $gy0 [expr {$g1 - 100}] $gy1] \
                tune_y $tune_y tap_y $low_y tune_x $tune_x tap_x $low_x \
                ring [list $dx 0 0 $row_h] top_plate [list $m0 $m1 $m2 $m3] \
                right [expr {$rx + [lindex [dict get $pads outline] 2]}] \
                bottom [expr {min(0, $ry + [lindex [dict get $pads outline] 1])}]]
}

proc beltank::varactor_array_plan {params} {
    variable varactor_defaults
    set params [take varactor_array $params {segments resistors} $varactor_defaults]
    set finger [length varactor_array finger [dict get $params finger] [row_wmin] \
                    "the width that the Metal2 tracks of a row need"]
    if {$finger > 10000} {
        fail varactor_array finger "= [dict get $params finger] um is above 10 um, the model's limit"
    }
    set l [length varactor_array l [dict get $params l] $beltank::kit_lmin_nm "the kit's minimum"]
    if {$l > 10000} {
        fail varactor_array l "= [dict get $params l] um is above 10 um"
    }
    set dummies [whole varactor_array dummies [dict get $params dummies] 1 4]
    set ring_width [length varactor_array ring_width [dict get $params ring_width] \
                        $beltank::rule::ring_min "the width that holds a contact row"]
    if {$ring_width > $beltank::rule::ring_max} {
        fail varactor_array ring_width "= [dict get $params ring_width] um is above [um $beltank::rule::ring_max] um"
    }
    set resistors [dict get $params resistors]
    if {[catch {dict size $resistors}]} {
        fail varactor_array resistors "must be a dict of name and {w l}, got '$resistors'"
    }
    set segments [dict get $params segments]
    if {[catch {llength $segments} count] || $count < 1 || $count > 4} {
        fail varactor_array segments "must list 1 to 4 segments of {fingers cap resistor}"
    }

    # SEGMENTS OF THE P SIDE, STACKED FROM THE BOTTOM
    set checked {}
    set index 0
    foreach segment $segments {
        if {[catch {llength $segment} n] || $n != 3} {
            fail varactor_array segments "entry $index '$segment' must be {fingers cap resistor}"
        }
        lassign $segment fingers cap name
        if {[catch {whole varactor_array fingers $fingers 2 200} message options]} {
            return -options $options "$message (segment $index)"
        }
        if {$fingers % 2} {
            fail varactor_array fingers "= $fingers must be even, as fingers come in pairs around a shared drain (segment $index)"
        }
        if {[catch {length varactor_array cap $cap $beltank::varactor::cap_min "the smallest capacitor drawn"} cap options]} {
            return -options $options "$cap (segment $index)"
        }
        if {$cap > $beltank::varactor::cap_max} {
            fail varactor_array cap "= [um $cap] um is above 75 um, the kit's largest single MIM (segment $index)"
        }
        if {![dict exists $resistors $name]} {
            fail varactor_array resistors "has no '$name', which segment $index names"
        }
        set resistor [dict get $resistors $name]
        if {[catch {dict size $resistor}] || ![dict exists $resistor w] || ![dict exists $resistor l]} {
            fail varactor_array resistors "entry '$name' must be a dict of w and l, got '$resistor'"
        }
        set resistor [dict create w [length varactor_array resistors [dict get $resistor w] 500 "the kit's minimum, for $name"] \
                          l [length varactor_array resistors [dict get $resistor l] 500 "the kit's minimum, for $name"]]
        foreach key {w l} {
            set max [set beltank::varactor::resistor_${key}_max]
            if {[dict get $resistor $key] > $max} {
                fail varactor_array resistors "$key = [um [dict get $resistor $key]] um is above [um $max] um, for $name"
            }
        }
        lappend checked [list $fingers $cap $name $resistor]
        incr index
    }
    set bus [expr {min($beltank::varactor::bus_max, [tcl::mathfunc::min {*}[lmap item $checked {lindex $item 1}]])}]

    set side {}
    set y 0
    foreach item $checked {
        lassign $item fingers cap name resistor
        set units [lrepeat [expr {$fingers / 2}] V]
        set row [row_plan n $finger $l $units {V {drain tune gate g side top}} $dummies {g tune tune}]
        set row [finish n $row 1 $ring_width]
        set part [beltank::varactor::segment $row $cap $resistor $bus]
        set ratio [expr {[dict get $part gate_metal] / ($fingers * double($finger) * $l)}]
        if {$ratio > $beltank::varactor::antenna_max} {
            fail varactor_array segments "{$fingers [um $cap] $name}: the gate's TopMetal1 is [format %.1f $ratio] times its area, above the 180 that the kit's antenna rule leaves (Ant.b); use more fingers or a smaller capacitor"
        }
        dict set part bus $bus
        set lift [expr {$y - [dict get $part bottom]}]
        dict set part lift $lift
        dict set part name $name
        lappend side $part
        set y [expr {$lift + [dict get $part top] + $beltank::varactor::plate + $beltank::varactor::rise}]
    }
    return [varactor_array_assemble $side [expr {$y - $beltank::varactor::rise}]]
}

# Both sides around the centre lane, the shared lines and spines, and the labels.
proc beltank::varactor_array_assemble {side height} {
    upvar #0 beltank::varactor::centre centre beltank::varactor::line line \
        beltank::varactor::spine spine beltank::varactor::stack stack
    set half [expr {$centre / 2}]
    set right 0
    foreach part $side {
        set right [expr {max($right, [dict get $part right])}]
    }
    # the p side's inner edge sits at -half - right
    set shift [expr {-$half - $right}]
    set shapes {}
    set labels {}
    set nets {}
    set resistors {}
    set left 0
    set tank_x0 ""
    set tank_x1 ""
    set index 0
    foreach part $side {
        set lift [dict get $part lift]
        set p [beltank::shift [dict get $part shapes] $shift $lift]
        lappend shapes {*}$p
        foreach shape $p {
            lassign $shape layer x0 y0 x1 y1
            lappend shapes [list $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1]
        }
        lassign [lindex [beltank::shift [list [dict get $part gate]] $shift $lift] 0] layer x0 y0 x1 y1
        lappend nets [list gp$index $layer $x0 $y0 $x1 $y1] [list gn$index $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1]
        lassign [dict get $part resistor] rx ry
        set name [dict get $part name]
        lappend resistors [list $name [expr {$rx + $shift}] [expr {$ry + $lift}]]
        # the mirror image of the body, in the PCell's own orientation, which is symmetric
        lappend resistors [list $name [expr {-($rx + $shift) - [dict get $part width]}] [expr {$ry + $lift}]]

        # tap line across the lane, tune line to the lane
        set tap_y [expr {[dict get $part tap_y] + $lift}]
        set tap_x [expr {[dict get $part tap_x] + $shift}]
        lappend shapes [list m3 [expr {$tap_x - $stack}] [expr {$tap_y - $line / 2}] \
                            [expr {-$tap_x + $stack}] [expr {$tap_y + $line / 2}]]
        lappend labels [list tap$index m3 [expr {-$line / 2}] [expr {$tap_y - $line / 2}] \
                            [expr {$line / 2}] [expr {$tap_y + $line / 2}]]
        set tune_y [expr {[dict get $part tune_y] + $lift}]
        set tune_x [expr {[dict get $part tune_x] + $shift}]
        lappend shapes [list m4 [expr {$tune_x - $stack}] [expr {$tune_y - $line / 2}] \
                            [expr {-$tune_x + $stack}] [expr {$tune_y + $line / 2}]]

        # ring to the vss spine on the outer side
        lassign [dict get $part ring] r0 r1 r2 r3
        set ring_x0 [expr {$r0 + $shift}]
        set ring_mid [beltank::snap_down [expr {($r1 + $r3) / 2 + $lift}]]
        lappend shapes [list vss_stub $ring_x0 [expr {$ring_mid - $line / 2}] 0 [expr {$ring_mid + $line / 2}]]
        set left [expr {min($left, $ring_x0)}]

        lassign [dict get $part top_plate] m0 m1 m2 m3
        set m0 [expr {$m0 + $shift}]
        set m2 [expr {$m2 + $shift}]
        if {$tank_x1 eq "" || $m2 < $tank_x1} {set tank_x1 $m2}
        set tank_x0 [expr {$tank_x1 - [dict get $part bus]}]
        incr index
    }

    # vss spines at both outer edges, joined to each ring
    set spine_x1 [expr {$left - 1000}]
    set spine_x0 [expr {$spine_x1 - $spine}]
    set finished {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "vss_stub"} {
            if {$x0 < 0} {
                lappend finished [list m1 $spine_x0 $y0 $x0 $y1]
                lappend finished [list m1 [expr {-$x0}] $y0 [expr {-$spine_x0}] $y1]
            }
            continue
        }
        lappend finished $shape
    }
    set shapes $finished
    lassign [beltank::bbox $shapes] bx0 by0 bx1 by1
    set by0 [expr {$by0 - 2000}]
    lappend shapes [list m1 $spine_x0 $by0 $spine_x1 $by1]
    lappend shapes [list m1 [expr {-$spine_x1}] $by0 [expr {-$spine_x0}] $by1]
    lappend shapes [list m1 $spine_x0 $by0 [expr {-$spine_x0}] [expr {$by0 + $spine}]]
    lappend labels [list vss m1 $spine_x0 $by0 $spine_x1 [expr {$by0 + 1000}]]

    # tune spine in the lane, tank buses over the top plates
    lappend shapes [list m4 [expr {-$spine / 2}] $by0 [expr {$spine / 2}] $by1]
    lappend labels [list tune m4 [expr {-$spine / 2}] $by0 [expr {$spine / 2}] [expr {$by0 + 1000}]]
    lappend shapes [list m7 $tank_x0 $by0 $tank_x1 $by1]
    lappend shapes [list m7 [expr {-$tank_x1}] $by0 [expr {-$tank_x0}] $by1]
    lappend labels [list tankp m7 $tank_x0 [expr {$by1 - 2000}] $tank_x1 $by1]
    lappend labels [list tankn m7 [expr {-$tank_x1}] [expr {$by1 - 2000}] [expr {-$tank_x0}] $by1]

    # to the origin
    lassign [beltank::bbox $shapes] x0 y0 x1 y1
    set dx [expr {-$x0}]
    set dy [expr {-$y0}]
    set shapes [beltank::shift $shapes $dx $dy]
    set labels [beltank::shift $labels $dx $dy 2]
    set nets [beltank::shift $nets $dx $dy 2]
    set placed {}
    foreach resistor $resistors {
        lassign $resistor name rx ry
        lappend placed [list $name [expr {$rx + $dx}] [expr {$ry + $dy}]]
    }
    set ports [dict create]
    foreach label $labels {
        dict set ports [lindex $label 0] [lrange $label 1 end]
    }
    return [dict create shapes $shapes labels $labels nets $nets ports $ports resistors $placed \
                size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]]
}

# Draws the array; gds names the folder that holds each resistor's PCell as NAME.gds.
proc beltank::varactor_array {cell params {gds build/pcell}} {
    set plan [varactor_array_plan $params]
    if {![in_magic]} {
        error "beltank: drawing needs Magic"
    }
    set names [lsort -unique [lmap resistor [dict get $plan resistors] {lindex $resistor 0}]]
    foreach name $names {
        set file [file join $gds $name.gds]
        if {![file readable $file]} {
            fail varactor_array resistors "'$name' has no PCell at $file (make layout writes it)"
        }
        if {[::magic::cellname list exists $name] eq "0"} {
            set readonly [::magic::gds readonly]
            ::magic::gds readonly true
            ::magic::gds read $file
            ::magic::gds readonly $readonly
        }
    }
    draw $cell $plan
    ::magic::load $cell -silent
    foreach resistor [dict get $plan resistors] {
        lassign $resistor name x y
        ::magic::box values [um $x] [um $y] [um $x] [um $y]
        ::magic::getcell $name child 0 0 parent [um $x] [um $y]
    }
    ::magic::select clear
    return [summary $plan]
}
