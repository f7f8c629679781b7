lappend auto_path [file join [pwd] lib]
package require beltank

# The vco's core: the cross-coupled pair on top, nearest the tank, and the 1:50 tail mirror in
# three rows under it, both centred on the vco's centre line. Every line that carries the
# tail current is sized for 3.7 mA, the largest core current of any corner, at 1 mA/um on
# Metal2 to Metal5 and 0.2 mA a via (doc/vco_layout.md). The sizes are the schematic's
# (xschem/vco_sizes.tcl): the pair, the reference (M3) and the tail (M4), whose fingers
# must be as wide as the reference's.
source xschem/vco_sizes.tcl

namespace eval vco_pair {
    # the tail mirror's room: the design's mirror fills it; a smaller one (the half-tail
    # fault's) hangs centred from its top, and short Metal3 jogs carry its ref and s
    # collectors to where the design's are, so the ports keep their places; a larger one
    # is refused
    variable frame {36220 18565}
    variable collector 2000         ;# each Metal3 collector of the pair, 2 mA at each end
    variable bar 2000               ;# tankp and tankn bars on Metal4
    variable supply 4000            ;# vss and vddc bars on Metal4, ct on Metal5
    variable gap 1000
    variable space 240              ;# wide Metal3 and Metal4 lines
    variable reach 9700             ;# tankp and tankn bars beyond the pair's collectors
    variable exit 4000              ;# the vss bar's exits, 3.7 mA each
}

proc vco_pair::field {layer box {margin 100}} {
    lassign $box x0 y0 x1 y1
    list $layer [expr {$x0 + $margin}] [expr {$y0 + $margin}] [expr {$x1 - $margin}] [expr {$y1 - $margin}]
}

# Metal3 collectors at both ends of a single row, one for each track in nets, each from y0 to y1
# and joined to its own track through a Via2 field. Returns shapes and, per net, the two bars.
proc vco_pair::collect {plan nets y_low y_high} {
    variable collector
    variable space
    set tracks [dict create]
    foreach label [dict get $plan labels] {
        lassign $label net layer a b c d
        if {$net in $nets} {dict set tracks $net [list $b $d]}
    }
    set m2 [lsearch -all -inline -exact -index 0 [dict get $plan shapes] m2]
    set x0 [tcl::mathfunc::min {*}[lmap shape $m2 {lindex $shape 1}]]
    set x1 [tcl::mathfunc::max {*}[lmap shape $m2 {lindex $shape 3}]]
    set shapes {}
    set bars [dict create]
    foreach end {left right} {
        set x [expr {$end eq "left" ? $x0 : $x1 - $collector}]
        set step [expr {$end eq "left" ? $collector + $space : -$collector - $space}]
        foreach net $nets {
            lassign [dict get $tracks $net] c d
            set y0 [dict get $y_low $net]
            set y1 [dict get $y_high $net]
            lappend shapes [list m3 $x $y0 [expr {$x + $collector}] $y1] \
                [field via2 [list $x $c [expr {$x + $collector}] $d]]
            dict lappend bars $net [list $x $y0 [expr {$x + $collector}] $y1]
            incr x $step
        }
    }
    return [list $shapes $bars]
}

# A via stack at x from a ring's Metal1 to a Metal4 bar below it, through Metal2 and
# Metal3 pads.
proc vco_pair::ring_tie {x ring_y0 ring_y1 bar_y0 bar_y1} {
    set shapes [list [list via1 [expr {$x - 150}] [expr {$ring_y0 + 100}] [expr {$x + 150}] [expr {$ring_y1 - 100}]]]
    set y0 [expr {min($ring_y0, $bar_y0)}]
    set y1 [expr {max($ring_y1, $bar_y1)}]
    lappend shapes [list m2 [expr {$x - 300}] $y0 [expr {$x + 300}] $y1]
    lappend shapes [list via2 [expr {$x - 150}] [expr {$bar_y0 + 100}] [expr {$x + 150}] [expr {$bar_y1 - 100}]]
    lappend shapes [list m3 [expr {$x - 300}] $bar_y0 [expr {$x + 300}] $bar_y1]
    lappend shapes [list via3 [expr {$x - 150}] [expr {$bar_y0 + 100}] [expr {$x + 150}] [expr {$bar_y1 - 100}]]
    return $shapes
}

# PLANS
lassign [beltank::finger_size $pair] pair_w pair_l pair_ng
set pair [beltank::xpair_plan [list type n w $pair_w l $pair_l fingers $pair_ng dummies 2]]
lassign [beltank::finger_size $reference] ref_w ref_l ref_ng
lassign [beltank::finger_size $tail] tail_w tail_l tail_ng
if {$ref_w != $tail_w || $ref_l != $tail_l || $tail_ng % $ref_ng} {
    error "vco_pair: the tail ($tail) and the reference ($reference) need fingers of one size and a whole ratio"
}
set tail [beltank::mirror_fold [list type p w $tail_w l $tail_l fingers $ref_ng \
    ratio [expr {$tail_ng / $ref_ng}] dummies 2] {3 4 2}]
lassign $vco_pair::frame frame_w frame_h
lassign [dict get $tail size] tail_w tail_h
if {$tail_w > $frame_w || $tail_h > $frame_h} {
    error "vco_pair: the tail mirror ($tail_w by $tail_h nm) is larger than its room ($frame_w by $frame_h nm)"
}

# PAIR, its origin moved so that the centre line is x = 0
lassign [dict get $pair size] pair_w pair_h
set pair_shapes [beltank::shift [dict get $pair shapes] [expr {-$pair_w / 2}] 0]
set pair [dict create shapes $pair_shapes labels [beltank::shift [dict get $pair labels] [expr {-$pair_w / 2}] 0 2]]
set shapes $pair_shapes
set labels {}

# tankp above the pair, tankn above it, vss below
set tankp_y [expr {$pair_h + $vco_pair::gap}]
set tankn_y [expr {$tankp_y + $vco_pair::bar + $vco_pair::space}]
set top [expr {$tankn_y + $vco_pair::bar}]
set vss_y1 [expr {-$vco_pair::gap}]
set vss_y0 [expr {$vss_y1 - $vco_pair::supply}]
lassign [vco_pair::collect $pair {d1 s d2} \
    [dict create d1 1000 s $vss_y0 d2 1000] \
    [dict create d1 [expr {$tankp_y + $vco_pair::bar}] s [expr {$pair_h - 1000}] d2 $top]] collectors bars
lappend shapes {*}$collectors
set bars_x [lmap bar [concat {*}[dict values $bars]] {list [lindex $bar 0] [lindex $bar 2]}]
set left [tcl::mathfunc::min {*}[lmap span $bars_x {lindex $span 0}]]
set right [tcl::mathfunc::max {*}[lmap span $bars_x {lindex $span 1}]]
# tankp reaches out to the left and tankn to the right, under the tank buses, which start
# 6.1 um from the centre line
set reach [expr {-$left + $vco_pair::reach}]
foreach {net y0 y1 x0 x1} [list d1 $tankp_y [expr {$tankp_y + $vco_pair::bar}] -$reach $right \
        d2 $tankn_y $top $left $reach s $vss_y0 $vss_y1 $left $right] {
    lappend shapes [list m4 $x0 $y0 $x1 $y1]
    foreach bar [dict get $bars $net] {
        lassign $bar a - b -
        lappend shapes [vco_pair::field via3 [list $a $y0 $b $y1]]
    }
}
lappend labels [list tankp m4 -$reach $tankp_y [expr {-$reach + 2000}] [expr {$tankp_y + $vco_pair::bar}]]
lappend labels [list tankn m4 [expr {$reach - 2000}] $tankn_y $reach $top]
lappend shapes {*}[vco_pair::ring_tie 0 0 500 $vss_y0 $vss_y1]

# TAIL MIRROR under the pair, its vddc bar below it and ct on Metal5 above it
set tail_y1 [expr {$vss_y0 - $vco_pair::gap}]
set tail_y0 [expr {$tail_y1 - $tail_h}]
set dx [expr {-$tail_w / 2}]
foreach shape [beltank::shift [dict get $tail shapes] $dx $tail_y0] {
    if {[lindex $shape 0] ne "m3"} {lappend shapes $shape}
}
set vddc_y1 [expr {$tail_y1 - $frame_h - $vco_pair::gap}]
set vddc_y0 [expr {$vddc_y1 - $vco_pair::supply}]
set ct_y0 [expr {$tail_y1 + $vco_pair::space}]
set ct_y1 [expr {$ct_y0 + $vco_pair::supply}]
set collectors [dict map {net list} [dict get $tail collectors] {
    beltank::shift [lmap bar $list {concat bar $bar}] $dx $tail_y0
}]
foreach bar [dict get $collectors ref] {
    lassign $bar - x0 y0 x1 y1
    lappend shapes [list m3 $x0 $y0 $x1 $y1]
}
foreach bar [dict get $collectors s] {
    lassign $bar - x0 y0 x1 y1
    lappend shapes [list m3 $x0 $vddc_y0 $x1 $y1] [vco_pair::field via3 [list $x0 $vddc_y0 $x1 $vddc_y1]]
}
foreach bar [dict get $collectors out] {
    lassign $bar - x0 y0 x1 y1
    # up past the mirror's ring to a Metal4 pad under the ct bar
    lappend shapes [list m3 $x0 $y0 $x1 $ct_y1] [vco_pair::field via3 [list $x0 $ct_y0 $x1 $ct_y1]] \
        [list m4 $x0 $ct_y0 $x1 $ct_y1] [vco_pair::field via4 [list $x0 $ct_y0 $x1 $ct_y1]]
}
set s_bars [dict get $collectors s]
set out_bars [dict get $collectors out]
set s_left [tcl::mathfunc::min {*}[lmap bar $s_bars {lindex $bar 1}]]
set s_right [tcl::mathfunc::max {*}[lmap bar $s_bars {lindex $bar 3}]]
set out_left [tcl::mathfunc::min {*}[lmap bar $out_bars {lindex $bar 1}]]
set out_right [tcl::mathfunc::max {*}[lmap bar $out_bars {lindex $bar 3}]]
# the left ref and s collectors as the design's mirror has them: pgate is taken at the ref
# collector's top, vddc on the s collector over the vddc bar; a smaller mirror's are joined
# to these places by Metal3 jogs (for the design's they coincide)
set frame_dx [expr {-$frame_w / 2 - $dx}]
set ref_bar [lindex [lsort -real -index 1 [dict get $collectors ref]] 0]
lassign $ref_bar - x0 y0 x1 y1
lappend shapes [list m3 [expr {$x0 + $frame_dx}] [expr {$y1 - 500}] $x1 $y1]
set s_bar [lindex [lsort -real -index 1 [dict get $collectors s]] 0]
lassign $s_bar - x0 y0 x1 y1
set s_left [expr {min($s_left, $x0 + $frame_dx)}]
lappend shapes [list m3 [expr {$x0 + $frame_dx}] $vddc_y0 [expr {$x1 + $frame_dx}] $vddc_y1] \
    [vco_pair::field via3 [list [expr {$x0 + $frame_dx}] $vddc_y0 [expr {$x1 + $frame_dx}] $vddc_y1]]
lappend shapes [list m4 $s_left $vddc_y0 $s_right $vddc_y1]
lappend shapes [list m5 $out_left $ct_y0 $out_right $ct_y1]
lappend shapes {*}[vco_pair::ring_tie 0 $tail_y0 [expr {$tail_y0 + 500}] $vddc_y0 $vddc_y1]

# The ct bar covers the vss bar on Metal5 and the out collectors' Metal4 pads flank it, so
# the vss bar leaves on Metal4 downwards at both ends and then outwards under those pads to
# both edges of the cell; each exit carries the whole 3.7 mA
set exit_y1 [expr {$ct_y0 - $vco_pair::space - 60}]
set exit_y0 [expr {$exit_y1 - $vco_pair::exit}]
foreach side {-1 1} {
    set inner [expr {$side * ($right - $vco_pair::exit)}]
    set outer [expr {$side * $right}]
    set edge [expr {$side * $frame_w / 2}]
    lappend shapes [list m4 [expr {min($inner, $outer)}] $exit_y0 [expr {max($inner, $outer)}] $vss_y1] \
        [list m4 [expr {min($edge, $inner)}] $exit_y0 [expr {max($edge, $inner)}] $exit_y1]
}
lappend labels [list vss m4 [expr {-$frame_w / 2}] $exit_y0 [expr {-$frame_w / 2 + 2000}] $exit_y1]

# ct rises on Metal5 along the centre line, over the pair, to the top edge
set ct_x0 [expr {-$vco_pair::supply / 2}]
set ct_x1 [expr {$vco_pair::supply / 2}]
lappend shapes [list m5 $ct_x0 $ct_y0 $ct_x1 $top]
lappend labels [list ct m5 $ct_x0 [expr {$top - 1000}] $ct_x1 $top]
lappend labels [list vddc m4 $s_left $vddc_y0 [expr {$s_left + 2000}] $vddc_y1]
lassign $ref_bar - x0 y0 x1 y1
lappend labels [list pgate m3 $x0 [expr {$y1 - 1000}] $x1 $y1]

# the bodies: the pair's p ring is vss and the mirror's n ring is vddc, tied above
set plan [dict create shapes $shapes labels $labels]
beltank::draw vco_pair $plan
gds write build/gds/vco_pair.gds
quit -noprompt
