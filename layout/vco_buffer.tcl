lappend auto_path [file join [pwd] lib]
package require beltank

# The vco's output buffer, mirror-image about its centre line x = 0, so that outp and outn
# see the same wiring. The right half holds C4 (tankn to bgp), R2 (bgp to bbias), M15
# (drain outn, source bsn) and R4 (bsn to btail); the left half is its mirror image with C3,
# R1, M14 and R3 on tankp, bgn, outp and bsp, so outp leaves on the left, below the tankp
# bus. From the top: the coupling capacitors, the gate buses, the output buses, the pair,
# the degeneration resistors, the btail bus, the 1:80 tail mirror in three rows, the vss
# bus, and the bias row (M10, M11) with its buses; the divider R5, R6 runs down the left
# edge. The buffer's current (11.50 mA at most of any corner and sample, doc/vco_layout.md)
# is drawn for 12 mA at half of the process specification's current limits for 125 C:
# 1 mA/um on Metal2 to Metal4, 0.2 mA a via.
source xschem/vco_sizes.tcl
# the resistors' PCells by their names in layout/resistors_buffer.txt, which tests/bench.tcl
# holds to these sizes
set resistors [dict create \
    rbuf_gate   [list 0.5 $gate_bias] \
    rbuf_deg    $degeneration \
    rbuf_top    [list 0.5 [lindex $divider 0]] \
    rbuf_bottom [list 0.5 [lindex $divider 1]]]
set dc {}              ;# the buffer current's via fields on the right, for the log

namespace eval vco_buffer {
    variable margin 100
    # the tail mirror's height: the design's mirror fills it; a lower one (the half-tail
    # fault's) hangs from its top and its left edge stays where the design's is, so the
    # buses under it keep their places
    variable frame {41740 21085}
}

proc vco_buffer::field {layer x0 y0 x1 y1} {
    variable margin
    list $layer [expr {$x0 + $margin}] [expr {$y0 + $margin}] [expr {$x1 - $margin}] [expr {$y1 - $margin}]
}

# A via stack from a resistor pad (Metal1, in the PCell) up to a Metal4 line: Via1 on the pad,
# a Metal2 and Metal3 column from the pad to the line, Via2 and Via3 where it meets the line.
proc vco_buffer::pad_stack {x0 x1 pad_y0 pad_y1 line_y0 line_y1 pad_x0 pad_x1} {
    set y0 [expr {min($pad_y0, $line_y0)}]
    set y1 [expr {max($pad_y1, $line_y1)}]
    list [list via1 $pad_x0 $pad_y0 $pad_x1 $pad_y1] \
        [list m2 $x0 $y0 $x1 $y1] \
        [field via2 $x0 $line_y0 $x1 $line_y1] \
        [list m3 $x0 $line_y0 $x1 $line_y1] \
        [field via3 $x0 $line_y0 $x1 $line_y1]
}

# mirror image of shapes or labels about x = 0; first is the index of the first coordinate
proc vco_buffer::flip {items {first 1}} {
    lmap item $items {
        set x0 [lindex $item $first]
        set x1 [lindex $item [expr {$first + 2}]]
        lset item $first [expr {-$x1}]
        lset item [expr {$first + 2}] [expr {-$x0}]
        set item
    }
}

proc vco_buffer::params {size type dummies} {
    lassign [beltank::finger_size $size] w l ng
    dict create type $type w $w l $l fingers $ng dummies $dummies
}

# PLANS
set pair [beltank::device_plan [vco_buffer::params $buffer_pair n 2]]
set mim [beltank::mim_plan [dict create side $coupling]]
lassign [beltank::finger_size $buffer_tail] tail_w tail_l tail_ng
lassign [beltank::finger_size $tail_diode] diode_w diode_l diode_ng
if {$diode_w != $tail_w || $diode_l != $tail_l || $tail_ng % $diode_ng} {
    error "vco_buffer: the tail ($buffer_tail) and its diode ($tail_diode) need fingers of one size and a whole ratio"
}
set tail [beltank::mirror_fold [dict create type n w $tail_w l $tail_l \
    fingers $diode_ng ratio [expr {$tail_ng / $diode_ng}] dummies 2] {3 4 2}]
set m10 [beltank::device_plan [vco_buffer::params $buffer_mirror p 2]]
set m11 [beltank::device_plan [vco_buffer::params $bias_switch p 1]]
lassign [dict get $pair size] pair_w pair_h
lassign [dict get $mim size] mim_w mim_h
lassign [dict get $tail size] tail_w tail_h

# RIGHT HALF, nets named for the right; the left half is its image with the left's names
set half {}
set half_labels {}
set half_resistors {}

# C3 at the top, its bottom plate's tab at the outer edge dropping to the gate bus
set mim_x 500
lappend half {*}[beltank::shift [dict get $mim shapes] $mim_x 0]
lassign [dict get $mim ports top] - a b c d
lappend half_labels [list TANK m6 [expr {$mim_x + $a}] [expr {$d - 2000}] [expr {$mim_x + $c}] $d]
lassign [dict get $mim ports bottom] - a b c d
set tab_x0 [expr {$mim_x + $a}]
set tab_x1 [expr {$mim_x + $c}]
set edge $tab_x1
set gbus {-2300 -1500}
lassign $gbus g0 g1
lappend half [list m5 $tab_x0 $g0 $tab_x1 0] [vco_buffer::field via4 $tab_x0 $g0 $tab_x1 $g1]

# output bus (6 mA) and the pair's tie bus under it
set obus {-8600 -2600}
set tbus {-9300 -8900}
set pairbuf_top -9800
set pair_y [expr {$pairbuf_top - $pair_h}]
# the degeneration resistor under the pair, centred under it; its upper Metal2 strip ends
# 0.5 um under the pair
set deg_w [expr {int(round([lindex $degeneration 0] * 1000))}]
set deg_l [expr {int(round([lindex $degeneration 1] * 1000))}]
set r3_x 1000
set strip 3000
set r3_y [expr {$pair_y - 500 - $strip - $deg_l - 130}]
set pair_x [expr {$r3_x + $deg_w / 2 - $pair_w / 2}]
lappend half {*}[beltank::shift [dict get $pair shapes] $pair_x $pair_y]
lappend half_resistors [list rbuf_deg $r3_x $r3_y]
# upper pad (PCell Metal1 at l + 130 to l + 430) to the upper strip, lower pad to the btail bus
set up0 [expr {$r3_y + $deg_l + 130}]
set up1 [expr {$up0 + 300}]
set lo1 [expr {$r3_y - 130}]
set lo0 [expr {$lo1 - 300}]
set r3_x1 [expr {$r3_x + $deg_w}]
set bbus [list [expr {$lo1 - 6000}] $lo1]
lassign $bbus b0 b1
lappend half [list via1 [expr {$r3_x + 20}] $up0 [expr {$r3_x1 - 20}] $up1] \
    [list m2 $r3_x $up0 $r3_x1 [expr {$up1 + $strip - 300}]] \
    [list via1 [expr {$r3_x + 20}] $lo0 [expr {$r3_x1 - 20}] $lo1] \
    [list m2 $r3_x [expr {$lo1 - $strip}] $r3_x1 $lo1] \
    [vco_buffer::field via2 $r3_x [expr {$lo1 - $strip}] $r3_x1 [expr {$lo0 - 100}]] \
    [list m3 $r3_x [expr {$lo1 - $strip}] $r3_x1 [expr {$lo0 - 100}]] \
    [vco_buffer::field via3 $r3_x [expr {$lo1 - $strip}] $r3_x1 [expr {$lo0 - 100}]]
set upper_strip [list [expr {$up1}] [expr {$up1 + $strip - 300}]]
foreach index {0 2 4 5 6} what {r3_upper r3_lower r3_lower r3_lower r3_lower} {
    lappend dc $what [lindex $half [expr {[llength $half] - 7 + $index}]]
}

# straps over the pair: drains up to the output bus, sources down to the resistor's upper strip, the
# gate up to the gate bus
set spans {}
lassign [beltank::track_span $pair d] t0 - t1 -
set t0 [expr {$pair_x + $t0}]
set t1 [expr {$pair_x + $t1}]
set order {d s d g s d s}
set widths [lmap n $order {expr {$n eq "g" ? 400 : 2000}}]
set step [expr {($t1 - $t0 - [tcl::mathop::+ {*}$widths]) / ([llength $order] - 1)}]
set x $t0
lassign $obus o0 o1
lassign $upper_strip u0 u1
foreach net $order w $widths {
    lassign [beltank::track_span $pair $net] - ty0 - ty1
    set ty0 [expr {$pair_y + $ty0}]
    set ty1 [expr {$pair_y + $ty1}]
    set x1 [expr {$x + $w}]
    lappend half [list via2 [expr {$x + 50}] $ty0 [expr {$x1 - 50}] $ty1]
    switch -- $net {
        d {
            lappend half [list m3 $x $ty0 $x1 $o1] [vco_buffer::field via3 $x $o0 $x1 $o1]
            lappend dc pair_drain_strap [lindex $half end-2] pair_drain_strap [lindex $half end]
        }
        s {
            lappend half [list m3 $x $u0 $x1 $ty1] [vco_buffer::field via2 $x $u0 $x1 $u1]
            lappend dc pair_source_strap [lindex $half end-2] pair_source_strap [lindex $half end]
        }
        g {
            lappend half [list m3 $x $ty0 $x1 $g1] [vco_buffer::field via3 $x $g0 $x1 $g1]
            set gate_x $x
        }
    }
    dict lappend spans $net $x $x1
    set x [expr {$x1 + $step}]
}
lappend half [list m4 [tcl::mathfunc::min {*}[dict get $spans d]] $o0 $edge $o1]
lappend dc output_bus [lindex $half end]
lappend half_labels [list OUT m4 [expr {$edge - 2000}] $o0 $edge $o1]

# the pair's p ring to the tie bus, at its upper left corner
set ring_y0 [expr {$pairbuf_top - 500}]
set tie_x0 [expr {$pair_x + 250}]
set tie_x1 [expr {$pair_x + 750}]
lassign $tbus v0 v1
lappend half [list via1 [expr {$tie_x0 + 150}] [expr {$ring_y0 + 100}] [expr {$tie_x1 - 150}] [expr {$pairbuf_top - 100}]] \
    [list m2 $tie_x0 $ring_y0 $tie_x1 $v1] [vco_buffer::field via2 $tie_x0 $v0 $tie_x1 $v1] \
    [list m3 $tie_x0 $v0 $tie_x1 $v1] [vco_buffer::field via3 $tie_x0 $v0 $tie_x1 $v1]
set tie_bus_x $tie_x1

# the gate bias resistor, hanging from the gate bus at the outer side, its lower end on the
# bbias line
set gate_l [expr {int(round($gate_bias * 1000))}]
set r1_x [expr {$r3_x1 + 1200}]
set r1_y [expr {$g1 - 430 - $gate_l}]
lappend half_resistors [list rbuf_gate $r1_x $r1_y]
set bias_line {-19700 -19200}
lassign $bias_line l0 l1
set p0 [expr {$r1_y + $gate_l + 130}]
lappend half {*}[vco_buffer::pad_stack [expr {$r1_x - 150}] [expr {$r1_x + 650}] \
    $p0 [expr {$p0 + 300}] $g0 $g1 [expr {$r1_x + 20}] [expr {$r1_x + 480}]]
set p1 [expr {$r1_y - 130}]
lappend half {*}[vco_buffer::pad_stack [expr {$r1_x - 150}] [expr {$r1_x + 650}] \
    [expr {$p1 - 300}] $p1 $l0 $l1 [expr {$r1_x + 20}] [expr {$r1_x + 480}]]
lappend half [list m4 $gate_x $g0 $edge $g1]
set bias_right [expr {$r1_x + 650}]

# THE TWO HALVES
set names_right {TANK tankn OUT outn}
set names_left {TANK tankp OUT outp}
set shapes [concat $half [vco_buffer::flip $half]]
set labels {}
foreach label $half_labels {
    lset label 0 [string map $names_right [lindex $label 0]]
    lappend labels $label
}
foreach label [vco_buffer::flip $half_labels 2] {
    lset label 0 [string map $names_left [lindex $label 0]]
    lappend labels $label
}
set placed {}
foreach item $half_resistors {
    lassign $item name x y
    lassign [dict get $resistors $name] w -
    set w [expr {int(round($w * 1000))}]
    lappend placed [list $name $x $y] [list $name [expr {-$x - $w}] $y]
}
# the tie bus across the centre line
lappend shapes [list m4 -$tie_bus_x $v0 $tie_bus_x $v1]

# BTAIL BUS across both halves, the tail mirror under it, centred
lappend shapes [list m4 [expr {-$r3_x1}] $b0 $r3_x1 $b1]
lappend dc btail_bus [lindex $shapes end]
lassign $vco_buffer::frame frame_w frame_h
if {$tail_h > $frame_h || -$frame_w / 2 + $tail_w > $r3_x1 - 1000} {
    error "vco_buffer: the tail mirror ($tail_w by $tail_h nm) does not fit under the btail bus"
}
set tail_top [expr {$b0 - 1000}]
set tail_y [expr {$tail_top - $tail_h}]
set tail_x [expr {-$frame_w / 2}]
lappend shapes {*}[beltank::shift [dict get $tail shapes] $tail_x $tail_y]
set frame_y [expr {$tail_top - $frame_h}]
set vss_bus [list [expr {$frame_y - 1000 - 6000}] [expr {$frame_y - 1000}]]
lassign $vss_bus s0 s1
# the centre line from the tie bus down to the mirror's ring, whose lower side ties to vss
lappend shapes [list m3 -300 [expr {$tail_top - 500}] 300 $v1] [vco_buffer::field via3 -300 $v0 300 $v1] \
    [list m2 -300 [expr {$tail_top - 500}] 300 $tail_top] \
    [list via1 -150 [expr {$tail_top - 400}] 150 [expr {$tail_top - 100}]] \
    [vco_buffer::field via2 -300 [expr {$tail_top - 500}] 300 $tail_top]
lappend shapes [list via1 -150 [expr {$tail_y + 100}] 150 [expr {$tail_y + 400}]] \
    [list m2 -300 $s0 300 [expr {$tail_y + 500}]] [vco_buffer::field via2 -300 $s0 300 $s1] \
    [list m3 -300 $s0 300 $s1] [vco_buffer::field via3 -300 $s0 300 $s1]

# the mirror's collectors: s down to the vss bus, out up to the btail bus, the left ref
# down to M10's drain
set collectors [dict map {net list} [dict get $tail collectors] {
    beltank::shift [lmap bar $list {concat bar $bar}] $tail_x $tail_y
}]
set out_top [expr {$b0 + 2600}]
foreach bar [dict get $collectors s] {
    lassign $bar - x0 y0 x1 y1
    lappend shapes [list m3 $x0 $s0 $x1 $y1] [vco_buffer::field via3 $x0 $s0 $x1 $s1]
}
foreach bar [dict get $collectors out] {
    lassign $bar - x0 y0 x1 y1
    lappend shapes [list m3 $x0 $y0 $x1 $out_top] [vco_buffer::field via3 $x0 $b0 $x1 $out_top]
}
foreach net {s out} {
    lassign [lindex [lsort -real -index 1 [dict get $collectors $net]] end] - x0 y0 x1 y1
    lappend dc tail_${net}_collector [list m3 $x0 $y0 $x1 $y1]
}
# straps across the rows: out up to the btail bus, s down to the vss bus
set row_tracks [dict map {net spans} [dict get $tail tracks] {
    lmap span $spans {lmap y $span {expr {$y + $tail_y}}}
}]
set tail_straps {}
foreach {net x} {out 1200 s 3900 out 6600 s 9300 out 12000} {
    lappend tail_straps [list $net $x] [list $net [expr {-$x - 2000}]]
}
foreach strap $tail_straps {
    lassign $strap net x
    set x1 [expr {$x + 2000}]
    foreach track [dict get $row_tracks $net] {
        lassign $track y0 y1
        lappend shapes [list via2 [expr {$x + 50}] $y0 [expr {$x1 - 50}] $y1]
    }
    if {$net eq "out"} {
        set y0 [lindex [dict get $row_tracks out] 0 0]
        lappend shapes [list m3 $x $y0 $x1 $out_top] [vco_buffer::field via3 $x $b0 $x1 $out_top]
    } else {
        set y1 [lindex [dict get $row_tracks s] end 1]
        lappend shapes [list m3 $x $s0 $x1 $y1] [vco_buffer::field via3 $x $s0 $x1 $s1]
    }
    if {$x > 0} {
        lappend dc tail_${net}_strap [lindex $shapes end-2] tail_${net}_strap [lindex $shapes end] \
            tail_${net}_strap_row [lindex $shapes end-3]
    }
}
set left $tab_x1
lappend shapes [list m4 -$left $s0 $left $s1]
lappend dc vss_bus [lindex $shapes end]
lappend labels [list vss m4 -$left $s0 [expr {-$left + 2000}] $s1]

# BIAS ROW under the vss bus: M10 under the mirror's left ref collector, M11 beside it; their
# buses under them, ports at the left edge
set ref_bar [lindex [lsort -real -index 1 [dict get $collectors ref]] 0]
lassign $ref_bar - ref_x0 ref_y0 ref_x1 -
set row_top [expr {$s0 - 1000}]
lassign [beltank::track_span $m10 d] m10_t0 - - -
set m10_x [expr {$ref_x0 - $m10_t0 - 1000}]
lassign [dict get $m10 size] m10_w m10_h
lassign [dict get $m11 size] m11_w m11_h
set m11_x [expr {$m10_x + $m10_w + 1500}]
set buses {vddb 800 pgate 500 enb 500 btop 500}
set y [expr {$row_top - $m10_h - 1000}]
foreach {net w} $buses {
    dict set bias_bus $net [list [expr {$y - $w}] $y]
    set y [expr {$y - $w - 300}]
}
set rails {}
foreach {plan x nets} [list $m10 $m10_x {d btref g pgate s vddb} $m11 $m11_x {d btop g enb s vddb}] {
    lassign [dict get $plan size] w h
    set y [expr {$row_top - $h}]
    lappend shapes {*}[beltank::shift [dict get $plan shapes] $x $y]
    lassign [beltank::track_span $plan d] t0 - t1 -
    set t0 [expr {$x + $t0}]
    set t1 [expr {$x + $t1}]
    set down [lmap {t net} $nets {if {$net eq "btref"} continue; list $t $net}]
    # the down risers share the span left of the ref collector (M10) or all of it (M11)
    if {[dict get $nets d] eq "btref"} {
        lassign [beltank::track_span $plan d] - dy0 - dy1
        lappend shapes [list m3 $ref_x0 [expr {$y + $dy0}] $ref_x1 $ref_y0] \
            [list via2 [expr {$ref_x0 + 50}] [expr {$y + $dy0}] [expr {$ref_x1 - 50}] [expr {$y + $dy1}]]
        set r0 [expr {$ref_x1 + 400}]
    } else {
        set r0 $t0
    }
    set count [llength $down]
    set pitch [expr {($t1 - $r0 - 400) / max(1, $count - 1)}]
    set rx $r0
    foreach item $down {
        lassign $item t net
        lassign [beltank::track_span $plan $t] - ty0 - ty1
        lassign [dict get $bias_bus $net] by0 by1
        lappend shapes [list m3 $rx $by0 [expr {$rx + 400}] [expr {$y + $ty1}]] \
            [list via2 [expr {$rx + 50}] [expr {$y + $ty0}] [expr {$rx + 350}] [expr {$y + $ty1}]] \
            [vco_buffer::field via3 $rx $by0 [expr {$rx + 400}] $by1]
        dict lappend rails $net $rx [expr {$rx + 400}]
        set rx [expr {$rx + $pitch}]
    }
    # n ring to vddb, at the lower left corner
    set ring_y0 [expr {$y + 240}]
    lassign [dict get $bias_bus vddb] by0 by1
    set tx0 [expr {$x + 250}]
    set tx1 [expr {$x + 750}]
    lappend shapes [list via1 [expr {$tx0 + 150}] [expr {$ring_y0 + 100}] [expr {$tx1 - 150}] [expr {$ring_y0 + 400}]] \
        [list m2 $tx0 $by0 $tx1 [expr {$ring_y0 + 500}]] [vco_buffer::field via2 $tx0 $by0 $tx1 $by1] \
        [list m3 $tx0 $by0 $tx1 $by1] [vco_buffer::field via3 $tx0 $by0 $tx1 $by1]
    dict lappend rails vddb $tx0 $tx1
}

# THE DIVIDER down the left edge: R6 from the bbias line to the vss bus, R5 beside its top
set r6_x [expr {-$r3_x1 - 1200 - 500 - 2000}]
set r5_x [expr {$r6_x - 1700}]
set r6_l [expr {int(round([lindex $divider 1] * 1000))}]
set r5_l [expr {int(round([lindex $divider 0] * 1000))}]
set top_pad1 [expr {$l0 - 2300}]
set r6_y [expr {$top_pad1 - 430 - $r6_l}]
set r5_y [expr {$top_pad1 - 430 - $r5_l}]
lappend placed [list rbuf_bottom $r6_x $r6_y] [list rbuf_top $r5_x $r5_y]
foreach {rx ry rl} [list $r6_x $r6_y $r6_l $r5_x $r5_y $r5_l] {
    set p0 [expr {$ry + $rl + 130}]
    lappend shapes {*}[vco_buffer::pad_stack [expr {$rx - 150}] [expr {$rx + 650}] \
        $p0 [expr {$p0 + 300}] $l0 $l1 [expr {$rx + 20}] [expr {$rx + 480}]]
}
# R6's lower end up to the vss bus
set p1 [expr {$r6_y - 130}]
lappend shapes {*}[vco_buffer::pad_stack [expr {$r6_x - 150}] [expr {$r6_x + 650}] \
    [expr {$p1 - 300}] $p1 [expr {$s0 + 200}] [expr {$s1 - 200}] [expr {$r6_x + 20}] [expr {$r6_x + 480}]]
# R5's lower end down to the btop bus
set p1 [expr {$r5_y - 130}]
lassign [dict get $bias_bus btop] by0 by1
lappend shapes {*}[vco_buffer::pad_stack [expr {$r5_x - 150}] [expr {$r5_x + 650}] \
    [expr {$p1 - 300}] $p1 $by0 $by1 [expr {$r5_x + 20}] [expr {$r5_x + 480}]]
dict lappend rails btop [expr {$r5_x - 150}] [expr {$r5_x + 650}]
set cell_left [expr {$r5_x - 150}]
lappend shapes [list m4 [expr {$r5_x - 150}] $l0 $bias_right $l1]

foreach {net w} $buses {
    lassign [dict get $bias_bus $net] y0 y1
    set xs [dict get $rails $net]
    set x1 [tcl::mathfunc::max {*}$xs]
    if {$net eq "btop"} {
        lappend shapes [list m4 [tcl::mathfunc::min {*}$xs] $y0 $x1 $y1]
    } else {
        lappend shapes [list m4 $cell_left $y0 $x1 $y1]
        lappend labels [list $net m4 $cell_left $y0 [expr {$cell_left + 2000}] $y1]
    }
}

# the buffer current's lines and via fields, in um, for doc/vco_layout.md's table
foreach {what shape} $dc {
    lassign $shape layer x0 y0 x1 y1
    puts [format "dc %s %s %.3f %.3f %.3f %.3f" $what $layer \
              [expr {$x0 / 1e3}] [expr {$y0 / 1e3}] [expr {$x1 / 1e3}] [expr {$y1 / 1e3}]]
}

# DRAWING
beltank::draw_with_pcells vco_buffer [dict create shapes $shapes labels $labels] $placed
gds write build/gds/vco_buffer.gds
quit -noprompt
