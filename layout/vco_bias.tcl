lappend auto_path [file join [pwd] lib]
package require beltank

# The vco's bias and enable cell. Along the bottom, left to right: the pull-up M9, the
# inverter's M6, the ladder switch M5, the enable switch M8, the inverter's M7 and the
# gate-bias ladder. Above them a channel of Metal4 buses, one a net, and above the channel
# the precharge capacitor C2 (top plate pgate, bottom plate enb). Each device track rises
# on its own Metal3 riser to its bus. The ladder's 0.6 mA runs vddc, M5, top, the ladder,
# vss; those lines are sized for 1.2 mA at half of the process specification's current limits
# for 125 C (doc/vco_layout.md); the other nets carry the 50 uA reference or gate charge.
source xschem/vco_sizes.tcl
set resistors [beltank::resistor_table layout/resistors.txt]

namespace eval vco_bias {
    variable gap 1500           ;# between neighbouring blocks of the bottom row
    variable channel 1000       ;# row to the first bus, last bus to the capacitor's island
    variable space 300          ;# between buses on Metal4 and risers on Metal3
    variable riser 400          ;# a Metal3 riser of a signal net
    variable power 1600         ;# a Metal2 to Metal4 line of the ladder path, 1.2 mA with its via fields
    variable signal 500         ;# a signal bus
    variable margin 100         ;# metal around a via field
    variable island 3000        ;# Metal5 island under the capacitor's TopMetal1 lead
    variable clear 1000         ;# the island to the bottom plate
    # buses from the row upwards, with their widths
    variable buses {vss 1600 vddc 1600 top 1600 iref 500 en 500 enb 500 pgate 500}
}

proc vco_bias::field {layer x0 y0 x1 y1} {
    variable margin
    list $layer [expr {$x0 + $margin}] [expr {$y0 + $margin}] [expr {$x1 - $margin}] [expr {$y1 - $margin}]
}

# BLOCKS
# name, device parameters, and per track the net it carries; the bulk ring's net follows
set devices [list \
    m9 [dict merge $pullup {type p}]      {d pgate g en s vddc bulk vddc} \
    m6 [dict merge [dict get $inverter p] {type p}] {d enb g en s vddc bulk vddc} \
    m5 [dict merge $switch {type p}]      {d top g enb s vddc bulk vddc} \
    m8 [dict merge $gate_switch {type n}] {d pgate g en s iref bulk vss} \
    m7 [dict merge [dict get $inverter n] {type n}] {d enb g en s vss bulk vss}]

# the schematic's size as the device primitive's parameters
proc vco_bias::params {size} {
    lassign [beltank::finger_size [dict remove $size type]] w l ng
    return [dict create type [dict get $size type] w $w l $l fingers $ng dummies [expr {$ng >= 4 ? 2 : 1}]]
}

set shapes {}
set labels {}
set dc {}              ;# the ladder path's risers and stacks, for the log
set x 0
foreach {name size nets} $devices {
    set plan [beltank::device_plan [vco_bias::params $size]]
    lassign [dict get $plan size] w h
    lappend shapes {*}[beltank::shift [dict get $plan shapes] $x 0]
    dict set blocks $name [dict create plan $plan x $x w $w h $h nets $nets]
    set x [expr {$x + $w + $vco_bias::gap}]
}
set ladder_x $x
set ladder [beltank::ladder_plan [list resistors $resistors \
    chain {rl0 rl1 rl2 rl3 rl4} nets {vss tap0 tap1 tap2 tap3 top}]]
lassign [dict get $ladder size] ladder_w ladder_h
lappend shapes {*}[beltank::shift [dict get $ladder shapes] $ladder_x 0]
set width [expr {$ladder_x + $ladder_w}]
set row_h [tcl::mathfunc::max {*}[lmap {name block} $blocks {dict get $block h}]]

# BUSES, from the row upwards
set y [expr {$row_h + $vco_bias::channel}]
foreach {net w} $vco_bias::buses {
    dict set bus $net [list $y [expr {$y + $w}]]
    set y [expr {$y + $w + $vco_bias::space}]
}
set channel_top [expr {$y - $vco_bias::space}]

# RISERS from each device's tracks, spread over the tracks' span; the ladder path's two are
# power wide
dict for {name block} $blocks {
    set plan [dict get $block plan]
    set x0 [dict get $block x]
    set nets [dict get $block nets]
    set order {d s g}
    set tracks [lmap t $order {beltank::track_span $plan $t}]
    set widths [lmap t $order {
        expr {[dict get $nets $t] in {top vddc vss} && $name eq "m5" ? $vco_bias::power : $vco_bias::riser}
    }]
    lassign [lindex $tracks 0] t0 - t1 -
    set free [expr {$t1 - $t0 - [tcl::mathop::+ {*}$widths]}]
    set step [expr {$free / ([llength $order] - 1)}]
    set rx [expr {$x0 + $t0}]
    foreach t $order track $tracks w $widths {
        set net [dict get $nets $t]
        lassign $track - ty0 - ty1
        lassign [dict get $bus $net] by0 by1
        set rx1 [expr {$rx + $w}]
        lappend shapes [list m3 $rx $ty0 $rx1 $by1] \
            [list via2 [expr {$rx + 50}] $ty0 [expr {$rx1 - 50}] $ty1] \
            [vco_bias::field via3 $rx $by0 $rx1 $by1]
        dict lappend spans $net $rx $rx1
        if {$w == $vco_bias::power} {
            lappend dc "$name $t" [lindex $shapes end-1] [lindex $shapes end]
        }
        set rx [expr {$rx1 + $step}]
    }
    # the ring tie, left of the tracks on the ring's top side: Metal2 up to the bus
    set ring_top [lindex [dict get $plan ring_box] 3]
    set bulk [dict get $nets bulk]
    lassign [dict get $bus $bulk] by0 by1
    set tx0 [expr {$x0 + 250}]
    set tx1 [expr {$x0 + 750}]
    set ring_y0 $ring_top
    set ring_y1 [expr {$ring_top + 500}]
    lappend shapes [list via1 [expr {$tx0 + 150}] [expr {$ring_y0 + 100}] [expr {$tx1 - 150}] [expr {$ring_y1 - 100}]] \
        [list m2 $tx0 $ring_y0 $tx1 $by1] [vco_bias::field via2 $tx0 $by0 $tx1 $by1] \
        [list m3 $tx0 $by0 $tx1 $by1] [vco_bias::field via3 $tx0 $by0 $tx1 $by1]
    dict lappend spans $bulk $tx0 $tx1
}

# THE LADDER: its top band up to the top bus, its first resistor's lower end up to the vss
# bus on Metal2 (the current leaves the ring there), its taps ports on their Metal1 bands
set ports [dict get $ladder ports]
lassign [dict get $ports top] - a b c d
set cx0 [expr {$ladder_x + ($a + $c) / 2 - $vco_bias::power / 2}]
set cx1 [expr {$cx0 + $vco_bias::power}]
lassign [dict get $bus top] by0 by1
lappend shapes [vco_bias::field via1 $cx0 $b $cx1 $d] [list m2 $cx0 $b $cx1 $d] \
    [vco_bias::field via2 $cx0 $b $cx1 $d] [list m3 $cx0 $b $cx1 $by1] \
    [vco_bias::field via3 $cx0 $by0 $cx1 $by1]
dict lappend spans top $cx0 $cx1
lappend dc "ladder top" {*}[lrange $shapes end-4 end]
lassign [dict get $ports vss] - a b c d
set vx0 [expr {$ladder_x + ($a + $c) / 2 - $vco_bias::power / 2}]
set vx1 [expr {$vx0 + $vco_bias::power}]
set foot [expr {$d + 200}]
set head [expr {$foot + 2000}]
lassign [dict get $bus vss] by0 by1
lappend shapes [vco_bias::field via1 $vx0 $foot $vx1 $head] [list m2 $vx0 $foot $vx1 $by1] \
    [vco_bias::field via2 $vx0 $by0 $vx1 $by1] [list m3 $vx0 $by0 $vx1 $by1] \
    [vco_bias::field via3 $vx0 $by0 $vx1 $by1]
dict lappend spans vss $vx0 $vx1
lappend dc "ladder vss" {*}[lrange $shapes end-4 end]
foreach tap {tap0 tap1 tap2 tap3} {
    lassign [dict get $ports $tap] layer a b c d
    lappend labels [list $tap $layer [expr {$ladder_x + $a}] $b [expr {$ladder_x + $c}] $d]
}

# THE CAPACITOR, right-aligned above the channel. Its top plate's TopMetal1 runs down past
# the bottom plate onto a Metal5 island that drops to the pgate bus; its bottom plate's
# tab drops on Metal5 to the enb bus.
set mim [beltank::mim_plan [dict create side $precharge]]
lassign [dict get $mim size] mim_w mim_h
set mim_x [expr {$width - $mim_w}]
lassign [dict get $bus pgate] py0 py1
set island_y0 [expr {$channel_top + $vco_bias::channel}]
set island_y1 [expr {$island_y0 + $vco_bias::island}]
set mim_y [expr {$island_y1 + $vco_bias::clear}]
lappend shapes {*}[beltank::shift [dict get $mim shapes] $mim_x $mim_y]
lassign [dict get $mim ports top] - a b c d
set lx0 [expr {$mim_x + $a}]
set lx1 [expr {$lx0 + $vco_bias::island}]
lappend shapes [list m6 $lx0 $island_y0 $lx1 [expr {$mim_y + $b + 1000}]] \
    [list m5 $lx0 $py0 $lx1 $island_y1] \
    [list via5 [expr {$lx0 + 500}] [expr {$island_y0 + 500}] [expr {$lx1 - 500}] [expr {$island_y1 - 500}]] \
    [vco_bias::field via4 $lx0 $py0 $lx1 $py1]
dict lappend spans pgate $lx0 $lx1
lassign [dict get $mim ports bottom] - a b c d
set ex0 [expr {$mim_x + $a}]
set ex1 [expr {$mim_x + $c}]
lassign [dict get $bus enb] by0 by1
lappend shapes [list m5 $ex0 $by0 $ex1 [expr {$mim_y + 1000}]] [vco_bias::field via4 $ex0 $by0 $ex1 $by1]
dict lappend spans enb $ex0 $ex1

# BUSES, each from the left edge (the ports are there) to its last riser; top has no port
foreach {net w} $vco_bias::buses {
    lassign [dict get $bus $net] y0 y1
    set xs [dict get $spans $net]
    set x0 [expr {$net eq "top" ? [tcl::mathfunc::min {*}$xs] : 0}]
    set x1 [tcl::mathfunc::max {*}$xs]
    lappend shapes [list m4 $x0 $y0 $x1 $y1]
    if {$net ne "top"} {
        lappend labels [list $net m4 0 $y0 [expr {min($x1, 2000)}] $y1]
    }
}

# the resistors at their places in the ladder
set placed [lmap item [dict get $ladder resistors] {
    lassign $item name rx ry
    list $name [expr {$rx + $ladder_x}] $ry
}]
beltank::draw_with_pcells vco_bias [dict create shapes $shapes labels $labels] $placed

# the ladder path's lines and via fields, in um, for doc/vco_layout.md's table
set label {}
foreach item $dc {
    if {[llength $item] == 5} {
        lassign $item layer x0 y0 x1 y1
        puts [format "dc %s %s %.3f %.3f %.3f %.3f" [join $label _] $layer \
                  [expr {$x0 / 1e3}] [expr {$y0 / 1e3}] [expr {$x1 / 1e3}] [expr {$y1 / 1e3}]]
    } else {
        set label $item
    }
}
gds write build/gds/vco_bias.gds
quit -noprompt
