# RF PAD
# The kit's bondpad PCell (square, TopMetal2 only, with its passivation opening and dfpad),
# an exit on TopMetal2 from the middle of one side, and a patterned ground shield under the
# pad: a comb of Metal1 strips joined by one bar, so that no closed loop is left for eddy
# currents. The shield stays inside the pad's footprint, and one Metal1 exit leaves it
# opposite the pad's exit, long enough for the kit's exit rule (Pad.fR), as the vss port.

namespace eval beltank {
    variable rf_pad_defaults {exit_width 10 exit_length 10 exit_side bottom
        shield metal1 pitch 2.0 slot 0.5 inset 1.0 vss_exit 8}
}

namespace eval beltank::pad {
    variable rim 2100               ;# TopMetal2 around the passivation opening (Pas.c), as the PCell draws it
    variable opening_min 30000      ;# Pad.aR, measured on the passivation opening
    variable size_min [expr {$opening_min + 2 * $rim}]
    variable size_max 150000
    variable exit_width_min 2000
    variable exit_width_max 30000   ;# wider TopMetal2 outside the pad needs slits (Slt.c)
    variable exit_length_min 7000   ;# Pad.fR, the recommended exit length
    variable exit_length_max 100000
    variable strip_min 160          ;# Metal1 width (M1.a)
    variable strip_max 10000        ;# a wider strip needs 0.6 um slots (M1.f)
    variable slot_min 300           ;# above the 0.22 um that wide Metal1 needs beside it
    variable bar 1000               ;# the shield's joining bar
    variable vss_width 2000
}

# PAD TABLE
# One pad a line: name size, in um; '#' starts a comment.
proc beltank::pad_table {path} {
    return [read_table $path pad {size} {apply {{entry} {
        set size [dict get $entry size]
        if {![beltank::decimal $size] || round($size * 1000) < $beltank::pad::size_min
                || round($size * 1000) > $beltank::pad::size_max} {
            return "size = '$size' must lie from 34.2 to 150 um"
        }
        return ""
    }}}]
}

proc beltank::rf_pad_plan {params} {
    variable rf_pad_defaults
    upvar #0 beltank::pad::size_min size_min beltank::pad::size_max size_max \
        beltank::pad::exit_width_min exit_width_min beltank::pad::exit_width_max exit_width_max \
        beltank::pad::exit_length_min exit_length_min beltank::pad::exit_length_max exit_length_max \
        beltank::pad::strip_min strip_min beltank::pad::strip_max strip_max \
        beltank::pad::slot_min slot_min beltank::pad::bar bar \
        beltank::pad::vss_width vss_width
    set params [take rf_pad $params {gds size} $rf_pad_defaults]
    set size [length rf_pad size [dict get $params size] $size_min \
                  "which leaves the kit's smallest recommended opening of 30 um (Pad.aR) inside the 2.1 um rim"]
    if {$size > $size_max} {
        fail rf_pad size "= [dict get $params size] um is above [um $size_max] um"
    }
    if {$size % 10} {
        fail rf_pad size "= [dict get $params size] um must be on the 0.01 um grid, so that the pad's centre stays on the 5 nm grid"
    }
    set exit_width [length rf_pad exit_width [dict get $params exit_width] $exit_width_min]
    if {$exit_width > $exit_width_max} {
        fail rf_pad exit_width "= [dict get $params exit_width] um is above 30 um, beyond which TopMetal2 needs slits"
    }
    if {($size - $exit_width) % 10} {
        fail rf_pad exit_width "= [dict get $params exit_width] um must differ from the pad's size by a multiple of 0.01 um, so that the exit stays on the 5 nm grid"
    }
    set exit_length [length rf_pad exit_length [dict get $params exit_length] $exit_length_min \
                         "the kit's recommended exit length"]
    if {$exit_length > $exit_length_max} {
        fail rf_pad exit_length "= [dict get $params exit_length] um is above [um $exit_length_max] um"
    }
    set side [choice rf_pad exit_side [dict get $params exit_side] {bottom top left right}]
    set shield [choice rf_pad shield [dict get $params shield] {metal1 none}]
    set pitch [length rf_pad pitch [dict get $params pitch] [expr {$strip_min + $slot_min}] \
                   "the narrowest Metal1 strip and slot"]
    set slot [length rf_pad slot [dict get $params slot] $slot_min "the Metal1 space beside a wide strip"]
    if {$pitch - $slot < $strip_min} {
        fail rf_pad slot "= [dict get $params slot] um leaves strips below [um $strip_min] um at a pitch of [dict get $params pitch] um"
    }
    if {$pitch - $slot > $strip_max} {
        fail rf_pad pitch "= [dict get $params pitch] um with slots of [dict get $params slot] um leaves strips above 10 um, beside which Metal1 needs 0.6 um slots (M1.f)"
    }
    set inset [length rf_pad inset [dict get $params inset] 0]
    if {2 * $inset + $pitch + $bar > $size} {
        fail rf_pad inset "= [dict get $params inset] um leaves no room for the shield"
    }
    set vss_exit [length rf_pad vss_exit [dict get $params vss_exit] $exit_length_min \
                      "the kit's recommended exit length"]
    if {$vss_exit > $exit_length_max} {
        fail rf_pad vss_exit "= [dict get $params vss_exit] um is above [um $exit_length_max] um"
    }

    # the exit drawn at the bottom, turned afterwards
    set e0 [expr {($size - $exit_width) / 2}]
    set e1 [expr {$e0 + $exit_width}]
    set shapes [list [list m7 $e0 -$exit_length $e1 0]]
    set labels [list [list pad m7 $e0 -$exit_length $e1 [expr {-$exit_length + 1000}]]]

    # shield: strips inside the footprint, a bar at the top and the vss exit above it
    if {$shield eq "metal1"} {
        set s0 $inset
        set s1 [expr {$size - $inset}]
        set x $s0
        while {$x + $pitch - $slot <= $s1} {
            lappend shapes [list m1 $x $s0 [expr {$x + $pitch - $slot}] [expr {$s1 - $bar}]]
            incr x $pitch
        }
        lappend shapes [list m1 $s0 [expr {$s1 - $bar}] [expr {$x - $slot}] $s1]
        set v1 [expr {$size + $vss_exit}]
        lappend shapes [list m1 $s0 [expr {$s1 - $bar}] [expr {$s0 + $vss_width}] $v1]
        lappend labels [list vss m1 $s0 [expr {$v1 - 1000}] [expr {$s0 + $vss_width}] $v1]
    }

    # turn about the pad's centre so that the exit leaves on the chosen side
    set centre [expr {$size / 2}]
    set turned {}
    set turned_labels {}
    foreach {list out} [list $shapes turned $labels turned_labels] {
        foreach item $list {
            set head [expr {[llength $item] == 6 ? [lrange $item 0 1] : [lrange $item 0 0]}]
            lassign [lrange $item end-3 end] x0 y0 x1 y1
            switch $side {
                bottom {set box [list $x0 $y0 $x1 $y1]}
                top    {set box [list $x0 [expr {2 * $centre - $y1}] $x1 [expr {2 * $centre - $y0}]]}
                left   {set box [list $y0 $x0 $y1 $x1]}
                right  {set box [list [expr {2 * $centre - $y1}] $x0 [expr {2 * $centre - $y0}] $x1]}
            }
            lappend $out [concat $head $box]
        }
    }

    # to the origin, with the pad's footprint counted
    lassign [bbox [concat $turned [list [list m7 0 0 $size $size]]]] x0 y0 x1 y1
    set dx [expr {-$x0}]
    set dy [expr {-$y0}]
    set shapes [shift $turned $dx $dy]
    set labels [shift $turned_labels $dx $dy 2]
    set ports [dict create]
    foreach label $labels {
        dict set ports [lindex $label 0] [lrange $label 1 end]
    }
    return [dict create shapes $shapes labels $labels ports $ports gds [dict get $params gds] \
                size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]] \
                pad [list [expr {$dx}] [expr {$dy}] [expr {$size + $dx}] [expr {$size + $dy}]] \
                centre [list [expr {$centre + $dx}] [expr {$centre + $dy}]]]
}

# Places the pad's PCell, which KLayout wrote with its origin at the pad's centre.
proc beltank::pad::place {cell plan} {
    set file [dict get $plan gds]
    set name [file rootname [file tail $file]]
    if {![file readable $file]} {
        beltank::fail rf_pad gds "= '$file' cannot be read (make layout writes the kit's PCell there)"
    }
    if {[::magic::cellname list exists $name] eq "0"} {
        set readonly [::magic::gds readonly]
        ::magic::gds readonly true
        ::magic::gds read $file
        ::magic::gds readonly $readonly
    }
    beltank::draw $cell $plan
    ::magic::load $cell -silent
    lassign [dict get $plan centre] x y
    ::magic::box values [beltank::um $x] [beltank::um $y] [beltank::um $x] [beltank::um $y]
    ::magic::getcell $name child 0 0 parent [beltank::um $x] [beltank::um $y]
    ::magic::select clear
}

proc beltank::rf_pad {cell params} {
    set plan [rf_pad_plan $params]
    if {![in_magic]} {
        error "beltank: drawing needs Magic"
    }
    beltank::pad::place $cell $plan
    return [summary $plan]
}

# ANALOG PAD
# The rf_pad with its exit at the bottom, a dantenna from the pad to vss in a p ring and a
# dpantenna from vdd to the pad in an n ring, side by side under the end of the exit. The
# pad comes down from TopMetal2 through a via stack to a Metal5 and Metal4 plate, which
# reaches each diode through a via stack over the whole diode. Under each ring a Metal1,
# Metal2 and Metal3 rail carries the vss or vdd port. A Metal1 wire joins the shield to the
# p ring. Every wire on the diodes' current path is wide enough for an ESD pulse of about
# 1.3 A (doc/analog_pad.md).

namespace eval beltank {
    variable analog_pad_defaults {dantenna {w 40 l 1.1} dpantenna {w 40 l 1.1} gap 0.6 ring_width 0.5}
}

namespace eval beltank::pad {
    variable diode_min 480          ;# smallest diode side that holds a contact
    variable diode_w_max 40000
    variable diode_l_max 10000      ;# keeps the Metal4 and Metal5 plate under 30 um tall (Slt.c)
    variable gap_min 300            ;# Metal1 of a diode to its ring, beside wide Metal1 (M1.e)
    variable gap_wide 600           ;# the same beside Metal1 wider than 10 um (M1.f)
    variable gap_max 2000
    variable ring_max 2000
    variable below_exit 4000        ;# exit end to the top of the rings
    variable apart 2000             ;# between the two rings
    variable stack 8000             ;# side of the via stack at the exit's end
    variable rail 3000              ;# height of the rail under each ring
    variable field 200              ;# metal around a field of Via1 to Via4
    variable top_field 500          ;# metal around a field of TopVia1 or TopVia2
}

# A via field inside box, inset by margin but never narrower than one cut's field.
proc beltank::pad::field {layer box margin} {
    lassign $box x0 y0 x1 y1
    set dx [expr {min($margin, max(0, ($x1 - $x0 - 200) / 2))}]
    set dy [expr {min($margin, max(0, ($y1 - $y0 - 200) / 2))}]
    list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 - $dx}] [expr {$y1 - $dy}]
}

proc beltank::pad::diode {kind w l gap ring_width} {
    upvar #0 beltank::rule::cont_enc enc beltank::pad::gap_wide gap_wide
    # Metal1 over a diode wider than 10 um on both sides keeps 0.6 um to its ring
    if {min($w, $l) + 100 > 10000} {
        set gap [expr {max($gap, $gap_wide)}]
    }
    # diode centred on the origin, its contacts on a field inset by the enclosure
    set x0 [expr {-$w / 2}]
    set y0 [expr {-$l / 2}]
    set x1 [expr {$x0 + $w}]
    set y1 [expr {$y0 + $l}]
    set type [expr {$kind eq "dantenna" ? "ndiode" : "pdiode"}]
    set contact [expr {$kind eq "dantenna" ? "ndic" : "pdic"}]
    set metal [list [expr {$x0 - 50}] [expr {$y0 - 50}] [expr {$x1 + 50}] [expr {$y1 + 50}]]
    set shapes [list [list $type $x0 $y0 $x1 $y1] \
                    [list $contact [expr {$x0 + $enc}] [expr {$y0 + $enc}] [expr {$x1 - $enc}] [expr {$y1 - $enc}]] \
                    [concat m1 $metal]]
    set box [list [expr {$x0 - 50 - $gap}] [expr {$y0 - 50 - $gap}] [expr {$x1 + 50 + $gap}] [expr {$y1 + 50 + $gap}]]
    set ring [beltank::ring_plan [expr {$kind eq "dantenna" ? "p" : "n"}] $box $ring_width]
    return [dict create shapes [concat [dict get $ring shapes] $shapes] outer [dict get $ring outer] \
                metal $metal]
}

proc beltank::analog_pad_plan {params} {
    variable analog_pad_defaults
    upvar #0 beltank::pad::diode_min diode_min beltank::pad::diode_w_max w_max \
        beltank::pad::diode_l_max l_max \
        beltank::pad::gap_min gap_min beltank::pad::gap_max gap_max beltank::pad::ring_max ring_max \
        beltank::pad::below_exit below_exit beltank::pad::apart apart beltank::pad::stack stack \
        beltank::pad::rail rail beltank::pad::field margin beltank::pad::top_field top_margin
    set params [take analog_pad $params {pad} $analog_pad_defaults]
    set pad_params [dict get $params pad]
    if {[catch {dict size $pad_params}]} {
        fail analog_pad pad "must be a dict of rf_pad parameters, got '$pad_params'"
    }
    if {[dict exists $pad_params exit_side] && [dict get $pad_params exit_side] ne "bottom"} {
        fail analog_pad pad "exit_side = [dict get $pad_params exit_side]: the diodes sit under a bottom exit"
    }
    if {[dict exists $pad_params shield] && [dict get $pad_params shield] ne "metal1"} {
        fail analog_pad pad "shield = [dict get $pad_params shield]: the cell ties its shield to the p ring"
    }
    set coil [rf_pad_plan [dict merge $pad_params {exit_side bottom shield metal1}]]
    lassign [dict get $coil ports pad] - e0 e_low e1 -
    set exit_length [expr {[lindex [dict get $coil pad] 1] - $e_low}]
    if {$e1 - $e0 < $stack || $exit_length < $stack} {
        fail analog_pad pad "exit of [um [expr {$e1 - $e0}]] by [um $exit_length] um is too small for the 8 um via stack at its end, which carries the ESD current"
    }
    set gap [length analog_pad gap [dict get $params gap] $gap_min "the Metal1 space beside a wide line"]
    if {$gap > $gap_max} {
        fail analog_pad gap "= [dict get $params gap] um is above [um $gap_max] um"
    }
    set ring_width [length analog_pad ring_width [dict get $params ring_width] \
                        $beltank::rule::ring_min "the width that holds a contact row"]
    if {$ring_width > $ring_max} {
        fail analog_pad ring_width "= [dict get $params ring_width] um is above [um $ring_max] um"
    }
    set diodes {}
    foreach kind {dantenna dpantenna} {
        set size [dict get $params $kind]
        if {[catch {dict size $size}] || ![dict exists $size w] || ![dict exists $size l] || [dict size $size] != 2} {
            fail analog_pad $kind "must be a dict of w and l, got '$size'"
        }
        foreach key {w l} max [list $w_max $l_max] {
            set nm [length analog_pad $kind [dict get $size $key] $diode_min "the side that holds a contact ($key)"]
            if {$nm % 10} {
                fail analog_pad $kind "$key = [dict get $size $key] um must be on the 0.01 um grid, so that the diode's centre stays on the 5 nm grid"
            }
            if {$nm > $max} {
                fail analog_pad $kind "$key = [dict get $size $key] um is above [um $max] um"
            }
            dict set size $key $nm
        }
        dict set diodes $kind [beltank::pad::diode $kind [dict get $size w] [dict get $size l] $gap $ring_width]
    }
    set shapes [dict get $coil shapes]

    # via stack at the end of the exit, TopMetal2 down to Metal5
    set xc [expr {($e0 + $e1) / 2}]
    set square [list [expr {$xc - $stack / 2}] $e_low [expr {$xc + $stack / 2}] [expr {$e_low + $stack}]]
    lappend shapes [concat m6 $square] [pad::field via6 $square $top_margin] [pad::field via5 $square $top_margin]

    # The rings side by side, centred under the stack, with their tops a fixed distance below
    # the exit's end. Centring them on a fixed line instead brought long diodes within the
    # 11.2 um that the kit recommends between the passivation opening and any Activ (Pad.d1R).
    lassign [dict get $diodes dantenna outer] a0 a1 a2 a3
    lassign [dict get $diodes dpantenna outer] b0 b1 b2 b3
    set left_x [expr {$xc - $apart / 2 - $a2}]
    set right_x [expr {$xc + $apart / 2 - $b0}]
    set y [expr {$e_low - $below_exit - max($a3, $b3)}]
    set labels [lsearch -all -inline -not -index 0 [dict get $coil labels] vss]
    set metals {}
    foreach kind {dantenna dpantenna} x [list $left_x $right_x] net {vss vdd} {
        set diode [dict get $diodes $kind]
        lappend shapes {*}[shift [dict get $diode shapes] $x $y]

        # the diode's Metal1 up to Metal4 over its whole area
        set metal [lrange [lindex [shift [list [concat m [dict get $diode metal]]] $x $y] 0] 1 end]
        lappend metals $metal
        foreach layer {m2 m3} {lappend shapes [concat $layer $metal]}
        foreach layer {via1 via2 via3} {lappend shapes [pad::field $layer $metal $margin]}

        # rail under the ring, joined to the ring's Metal1 through its Via1 and Via2 fields
        lassign [shift [list [concat ring [dict get $diode outer]]] $x $y] ring
        lassign $ring - r0 r1 r2 r3
        set bottom [list $r0 [expr {$r1 - $rail}] $r2 $r1]
        lappend shapes [list m1 $r0 [expr {$r1 - $rail}] $r2 [expr {$r1 + $ring_width}]]
        foreach layer {m2 m3} {lappend shapes [concat $layer $bottom]}
        foreach layer {via1 via2} {lappend shapes [pad::field $layer $bottom $margin]}
        lappend labels [concat $net m3 $bottom]
    }

    # Metal5 and Metal4 plate from the stack down to both diodes, and Metal4 over each diode
    # for its Via3 field; the current enters a diode across the whole top edge of its Metal4
    lassign [lindex $metals 0] l0 l1 l2 l3
    lassign [lindex $metals 1] m0 m1 m2 m3
    set band [list [expr {min($l0, $xc - $stack / 2)}] [expr {min($l3, $m3)}] \
                  [expr {max($m2, $xc + $stack / 2)}] [expr {$e_low + $stack}]]
    lappend shapes [concat m4 $band] [concat m5 $band] [pad::field via4 $band $margin]
    foreach metal $metals {lappend shapes [concat m4 $metal]}

    # shield to the p ring on Metal1, down the shield's first strip and along under the pad
    set strips {}
    foreach shape [dict get $coil shapes] {
        if {[lindex $shape 0] eq "m1"} {lappend strips $shape}
    }
    lassign [lindex [lsort -integer -index 1 [lsort -integer -index 2 $strips]] 0] - s0 sy0 s1 -
    set ring_top [expr {$a3 + $y}]
    set ring_left [expr {$a0 + $left_x}]
    set ring_bottom [expr {$ring_top - $ring_width}]
    lappend shapes [list m1 $s0 $ring_bottom $s1 $sy0]
    lappend shapes [list m1 [expr {min($s0, $ring_left)}] $ring_bottom [expr {max($s1, $ring_left + $ring_width)}] $ring_top]

    lassign [bbox [concat $shapes [list [concat m7 [dict get $coil pad]]]]] x0 y0 x1 y1
    set shapes [shift $shapes [expr {-$x0}] [expr {-$y0}]]
    set labels [shift $labels [expr {-$x0}] [expr {-$y0}] 2]
    set ports [dict create]
    foreach label $labels {
        dict set ports [lindex $label 0] [lrange $label 1 end]
    }
    lassign [dict get $coil centre] cx cy
    return [dict create shapes $shapes labels $labels ports $ports gds [dict get $coil gds] \
                centre [list [expr {$cx - $x0}] [expr {$cy - $y0}]] \
                size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]]
}

proc beltank::analog_pad {cell params} {
    set plan [analog_pad_plan $params]
    if {![in_magic]} {
        error "beltank: drawing needs Magic"
    }
    beltank::pad::place $cell $plan
    return [summary $plan]
}
