lappend auto_path [file join [pwd] lib]
package require beltank

# The two-input mux. Along the bottom, left to right: the in0 gate (MP0, MN0), the select
# inverter (MNI, MPI) and the in1 gate (MN1, MP1), each device in its own ring with dummies.
# Above the row a channel of Metal4 buses, one a net, with the ports at its left end. Each
# device track rises on Metal3 risers to its bus; the pass devices' drains and sources take
# several wide risers, so that the signal leaves each row at more than one place.
source xschem/tg_mux_sizes.tcl

namespace eval tg_mux {
    variable gap 1500           ;# between neighbouring devices of the row
    variable channel 1000       ;# row to the first bus
    variable space 300          ;# between buses on Metal4
    variable margin 100         ;# metal around a via field
    # buses from the row upwards, with their widths
    variable buses {vss 1000 vdd 1000 sel 500 selb 500 in0 2000 out 2000 in1 2000}
    # riser widths by net
    variable risers {in0 1500 in1 1500 out 1500}
}

proc tg_mux::field {layer x0 y0 x1 y1} {
    variable margin
    list $layer [expr {$x0 + $margin}] [expr {$y0 + $margin}] [expr {$x1 - $margin}] [expr {$y1 - $margin}]
}

# the schematic's size as the device primitive's parameters
proc tg_mux::params {type size} {
    lassign [beltank::finger_size $size] w l ng
    dict create type $type w $w l $l fingers $ng dummies [expr {$ng >= 4 ? 2 : 1}]
}

# DEVICES: name, type, size, the net on each track and the bulk ring, and the order of the
# risers along the row
set devices [list \
    mp0 p $gate_p   {d out s in0 g sel bulk vdd}   {s d s d g s d s d} \
    mn0 n $gate_n   {d out s in0 g selb bulk vss}  {s d g s d} \
    mni n $select_n {d selb s vss g sel bulk vss}  {d s g} \
    mpi p $select_p {d selb s vdd g sel bulk vdd}  {d s g} \
    mn1 n $gate_n   {d out s in1 g sel bulk vss}   {d s g d s} \
    mp1 p $gate_p   {d out s in1 g selb bulk vdd}  {d s d s g d s d s}]

set shapes {}
set labels {}
set x 0
set blocks [dict create]
foreach {name type size nets order} $devices {
    set plan [beltank::device_plan [tg_mux::params $type $size]]
    lassign [dict get $plan size] w h
    lappend shapes {*}[beltank::shift [dict get $plan shapes] $x 0]
    dict set blocks $name [dict create plan $plan x $x nets $nets order $order]
    set x [expr {$x + $w + $tg_mux::gap}]
}
set width [expr {$x - $tg_mux::gap}]
set row_h [tcl::mathfunc::max {*}[lmap {name block} $blocks {lindex [dict get $block plan size] 1}]]

# BUSES, from the row upwards
set y [expr {$row_h + $tg_mux::channel}]
foreach {net w} $tg_mux::buses {
    dict set bus $net [list $y [expr {$y + $w}]]
    set y [expr {$y + $w + $tg_mux::space}]
}

# RISERS spread over each device's track span, then the ring tie on the ring's top side
set spans [dict create]
dict for {name block} $blocks {
    set plan [dict get $block plan]
    set x0 [dict get $block x]
    set nets [dict get $block nets]
    set order [dict get $block order]
    set widths [lmap t $order {
        set net [dict get $nets $t]
        expr {[dict exists $tg_mux::risers $net] ? [dict get $tg_mux::risers $net] : 400}
    }]
    lassign [beltank::track_span $plan d] t0 - t1 -
    set tie [expr {$x0 + 1000}]
    set start [expr {max($x0 + $t0, $tie + 240)}]
    set free [expr {$x0 + $t1 - $start - [tcl::mathop::+ {*}$widths]}]
    if {$free < 240 * ([llength $order] - 1)} {
        error "tg_mux: the risers of $name do not fit over its tracks"
    }
    set step [expr {$free / ([llength $order] - 1)}]
    set rx $start
    foreach t $order w $widths {
        set net [dict get $nets $t]
        lassign [beltank::track_span $plan $t] - ty0 - ty1
        lassign [dict get $bus $net] by0 by1
        set rx1 [expr {$rx + $w}]
        lappend shapes [list m3 $rx $ty0 $rx1 $by1] \
            [list via2 [expr {$rx + 50}] $ty0 [expr {$rx1 - 50}] $ty1] \
            [tg_mux::field via3 $rx $by0 $rx1 $by1]
        dict lappend spans $net $rx $rx1
        set rx [expr {$rx1 + $step}]
    }
    set ring_top [lindex [dict get $plan ring_box] 3]
    set bulk [dict get $nets bulk]
    lassign [dict get $bus $bulk] by0 by1
    set tx0 [expr {$x0 + 250}]
    set tx1 [expr {$x0 + 750}]
    lappend shapes [list via1 [expr {$tx0 + 150}] [expr {$ring_top + 100}] [expr {$tx1 - 150}] [expr {$ring_top + 400}]] \
        [list m2 $tx0 $ring_top $tx1 $by1] [tg_mux::field via2 $tx0 $by0 $tx1 $by1] \
        [list m3 $tx0 $by0 $tx1 $by1] [tg_mux::field via3 $tx0 $by0 $tx1 $by1]
    dict lappend spans $bulk $tx0 $tx1
}

# BUSES from the left edge, where the ports are, to their last riser
foreach {net w} $tg_mux::buses {
    lassign [dict get $bus $net] y0 y1
    set x1 [tcl::mathfunc::max {*}[dict get $spans $net]]
    lappend shapes [list m4 0 $y0 $x1 $y1]
    lappend labels [list $net m4 0 $y0 2000 $y1]
}

# DRAWING, the ports in the schematic's order
set order {in0 in1 sel out vdd vss}
set labels [lmap net $order {lsearch -inline -index 0 $labels $net}]
beltank::draw tg_mux [dict create shapes $shapes labels $labels]
gds write build/gds/tg_mux.gds
quit -noprompt
