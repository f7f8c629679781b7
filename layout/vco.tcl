lappend auto_path [file join [pwd] lib]
package require beltank

# The vco top cell. The tank is drawn from its plan into this cell, so that its spiral and
# resistors are children of the vco itself (our extraction replaces only such spirals).
# Under it on the centre line vco_pair, then vco_buffer, whose coupling capacitors take the
# tank buses; vco_bias left of the pair, upside down so that its ladder faces the tank's
# taps; the two pads at the bottom, outp on the left. Lines that carry DC are sized at half
# of the process specification's limits for 105 C, which we take for 125 C
# (doc/vco_layout.md): ct 3.7 mA, vddc 4.3 mA, vss 15.2 mA in all, the outputs 6 mA each.
source xschem/vco_sizes.tcl
set spirals [beltank::spiral_table layout/spirals.txt]
set resistors [beltank::resistor_table layout/resistors.txt]
set tank [beltank::tank_plan [list \
    spiral [dict merge [dict get $spirals spiral_4n1] {gds build/spiral/spiral_4n1.gds}] \
    resistors $resistors fixed $fixed segments $tank_segments]]

namespace eval vco {
    variable margin 100
}

proc vco::field {layer x0 y0 x1 y1 {margin 100}} {
    list $layer [expr {$x0 + $margin}] [expr {$y0 + $margin}] [expr {$x1 - $margin}] [expr {$y1 - $margin}]
}

# A stack from Metal4 to TopMetal2: Via4 over the Metal4 box, and Metal5, TopMetal1 and
# the TopVia fields over the box grown by grow on the lower side
proc vco::top_stack {x0 y0 x1 y1 {grow 0}} {
    set g0 [expr {$y0 - $grow}]
    list [field via4 $x0 $y0 $x1 $y1] [list m5 $x0 $g0 $x1 $y1] \
        [field via5 $x0 $g0 $x1 $y1 500] [list m6 $x0 $g0 $x1 $y1] \
        [field via6 $x0 $g0 $x1 $y1]
}

# A stack from Metal1 to Metal4 over box
proc vco::low_stack {x0 y0 x1 y1} {
    list [field via1 $x0 $y0 $x1 $y1] [list m2 $x0 $y0 $x1 $y1] \
        [field via2 $x0 $y0 $x1 $y1] [list m3 $x0 $y0 $x1 $y1] \
        [field via3 $x0 $y0 $x1 $y1] [list m4 $x0 $y0 $x1 $y1]
}

set shapes [dict get $tank shapes]
set nets [concat [dict get $tank labels] [dict get $tank nets]]
set labels {}

# PLACES, in nm: the tank's frame is the vco's
set tank_bottom [lindex [beltank::bbox $shapes] 1]
set pair_dy [expr {$tank_bottom - 6500 - 18270}]
set buffer_dy [expr {$pair_dy - 29565 - 9000 - 41200}]
set bias_x -72110
set bias_y [expr {$tank_bottom - 4730}]
set pad_y [expr {$buffer_dy - 70215 - 8000 - 88400}]
set pad_p_x -103300
set pad_n_x 103300

# CENTRE TAP: the pair's Metal5 riser up the lane on TopMetal2 to the spiral's ct lead
set pair_top [expr {$pair_dy + 18270}]
lappend shapes [list via5 -1500 [expr {$pair_top - 4270}] 1500 [expr {$pair_top - 500}]] \
    [list m6 -2500 [expr {$pair_top - 4770}] 2500 $pair_top] \
    [list via6 -1000 [expr {$pair_top - 4770}] 1000 $pair_top] \
    [list m7 -1000 [expr {$pair_top - 4770}] 1000 -3000]

# TANK BUSES down over the pair to the buffer's top plates; the pair's bars rise to them
set bus {6105 29105}
lassign $bus b0 b1
set plate_y0 [expr {$buffer_dy + 600}]
set plate_y1 [expr {$buffer_dy + 40600}]
foreach side {-1 1} {
    set x0 [expr {$side < 0 ? -$b1 : $b0}]
    set x1 [expr {$side < 0 ? -$b0 : $b1}]
    lappend shapes [list m7 $x0 $plate_y0 $x1 [expr {$tank_bottom + 1000}]] \
        [vco::field via6 $x0 $plate_y0 $x1 $plate_y1 500]
}
set tankp_y0 [expr {$pair_dy + 14030}]
set tankn_y0 [expr {$pair_dy + 16270}]
lappend shapes {*}[vco::top_stack -16500 $tankp_y0 -8000 [expr {$tankp_y0 + 2000}] 4000]
lappend shapes {*}[vco::top_stack 8000 $tankn_y0 16500 [expr {$tankn_y0 + 2000}] 6240]

# TAPS down the lane on Metal5, then to the bias's ladder on Metal4 under the tank
set lane_x {tap0 -3200 tap1 3200 tap2 -1800 tap3 1800}
set band_y {tap0 -240200 tap1 -241000 tap2 -241800 tap3 -242600}
# the stacks on the ladder's bands, in the bias's flipped frame: x range, y range
set bands {tap0 {-35900 -33700 -252400 -250400} tap1 {-33400 -31200 -247200 -245200}
           tap2 {-31400 -29200 -251800 -249800} tap3 {-28600 -26400 -247200 -245200}}
set riser_x {tap0 -35100 tap1 -32300 tap2 -30300 tap3 -27500}
foreach label [dict get $tank labels] {
    lassign $label name layer x0 y0 x1 y1
    if {![string match tap* $name]} continue
    set xc [dict get $lane_x $name]
    set yc [expr {($y0 + $y1) / 2}]
    set by [dict get $band_y $name]
    lappend shapes [list m3 [expr {$xc - 250}] [expr {$yc - 2000}] [expr {$xc + 250}] $y1] \
        [list via3 [expr {$xc - 250}] [expr {$yc - 2000}] [expr {$xc + 250}] [expr {$yc - 1500}]] \
        [list m4 [expr {$xc - 300}] [expr {$yc - 2050}] [expr {$xc + 300}] [expr {$yc - 1450}]] \
        [list via4 [expr {$xc - 250}] [expr {$yc - 2000}] [expr {$xc + 250}] [expr {$yc - 1500}]] \
        [list m5 [expr {$xc - 250}] [expr {$by - 250}] [expr {$xc + 250}] [expr {$yc - 1500}]] \
        [list via4 [expr {$xc - 250}] [expr {$by - 250}] [expr {$xc + 250}] [expr {$by + 250}]]
    set rx [dict get $riser_x $name]
    lassign [dict get $bands $name] sx0 sx1 sy0 sy1
    lappend shapes [list m4 [expr {$rx - 300}] [expr {$by - 250}] [expr {max($xc, $rx) + 250}] [expr {$by + 250}]] \
        [list via4 [expr {$rx - 300}] [expr {$by - 250}] [expr {$rx + 300}] [expr {$by + 250}]] \
        [list m5 [expr {$rx - 300}] [expr {$sy1 - 600}] [expr {$rx + 300}] [expr {$by + 250}]] \
        [list via4 [expr {$rx - 300}] [expr {$sy1 - 600}] [expr {$rx + 300}] [expr {$sy1 - 100}]] \
        {*}[vco::low_stack $sx0 $sy0 $sx1 $sy1]
}

# TUNE from the spine's lower end on Metal5, out to the right
lassign [dict get $tank ports tune] - tx0 ty0 tx1 ty1
lappend shapes [list via4 -400 [expr {$ty0 + 100}] 400 [expr {$ty1 - 100}]] \
    [list m5 -500 -244000 500 $ty1] [list m5 -500 -244000 40000 -243400]
lappend labels [list tune m5 38000 -244000 40000 -243400]

# PGATE from the bias's bus to the pair's reference collector, and down to the buffer
set pgate_y0 [expr {$bias_y - 17775}]
set pgate_y1 [expr {$bias_y - 17275}]
lappend shapes [list m4 -49705 $pgate_y0 -16365 $pgate_y1] \
    [list via3 -16765 [expr {$pgate_y0 + 50}] -16465 [expr {$pgate_y1 - 50}]] \
    [list m3 -16865 [expr {$pair_dy - 7240}] -16365 $pgate_y1]
set enb_y0 [expr {$bias_y - 16975}]
set enb_y1 [expr {$bias_y - 16475}]
foreach {net y0 y1 vx by0 by1} [list \
        pgate $pgate_y0 $pgate_y1 -74600 [expr {$buffer_dy - 68615}] [expr {$buffer_dy - 68115}] \
        enb $enb_y0 $enb_y1 -76000 [expr {$buffer_dy - 69415}] [expr {$buffer_dy - 68915}]] {
    lappend shapes [list m4 [expr {$vx - 300}] $y0 [expr {$bias_x + 200}] $y1] \
        [list via4 [expr {$vx - 300}] $y0 [expr {$vx + 300}] $y1] \
        [list m5 [expr {$vx - 300}] $by0 [expr {$vx + 300}] $y1] \
        [list via4 [expr {$vx - 300}] $by0 [expr {$vx + 300}] $by1] \
        [list m4 [expr {$vx - 300}] $by0 -46350 $by1]
}

# VDDC: the pair's vddc bar and the bias's vddc bus to the port, on Metal3 for 4.3 mA
set vddc_y0 [expr {$pair_dy - 29565 - 500}]
set vddc_y1 [expr {$pair_dy - 25565}]
lappend shapes [list m3 -80000 $vddc_y0 -14125 $vddc_y1] \
    [list m3 -80000 $vddc_y0 -78000 [expr {$bias_y - 11075}]] \
    [list via3 -79900 [expr {$bias_y - 12575}] -78100 [expr {$bias_y - 11175}]] \
    [list m4 -80000 [expr {$bias_y - 12675}] [expr {$bias_x + 200}] [expr {$bias_y - 11075}]]
lappend labels [list vddc m3 -80000 $vddc_y0 -78000 [expr {$vddc_y0 + 2000}]]

# EN AND IREF at the bias's buses
foreach {net y0 y1} [list en [expr {$bias_y - 16175}] [expr {$bias_y - 15675}] \
        iref [expr {$bias_y - 15375}] [expr {$bias_y - 14875}]] {
    lappend shapes [list m4 -82000 $y0 [expr {$bias_x + 200}] $y1]
    lappend labels [list $net m4 -82000 $y0 -80500 $y1]
}

# VSS: the pair's exits out to both sides and down beside the buffer to its vss bus; the
# bias's vss bus and the tank's spines join them; the pads' rails from the outer edges
set exit_y0 [expr {$pair_dy - 10060}]
set exit_y1 [expr {$pair_dy - 6060}]
set vss_y0 [expr {$buffer_dy - 56840}]
set vss_y1 [expr {$buffer_dy - 50840}]
set rail_y0 $pad_y
set rail_y1 [expr {$pad_y + 3000}]
foreach side {-1 1} {
    set s [expr {$side}]
    set edge [expr {$s * 18110}]
    set out [expr {$s * 56000}]
    set in [expr {$s * 52000}]
    set far [expr {$s * 114000}]
    set far_in [expr {$s * 106000}]
    set reach [expr {$s > 0 ? 71000 : $out}]
    lappend shapes [list m4 [expr {min($edge, $reach)}] $exit_y0 [expr {max($edge, $reach)}] $exit_y1] \
        [list m4 [expr {min($out, $in)}] $vss_y0 [expr {max($out, $in)}] $exit_y1] \
        [list m4 [expr {min($far, $s * 45900)}] [expr {$vss_y0 - 2000}] [expr {max($far, $s * 45900)}] $vss_y1] \
        [list m4 [expr {min($far, $far_in)}] $rail_y0 [expr {max($far, $far_in)}] $vss_y1] \
        [list via3 [expr {min($far, $far_in) + 100}] [expr {$rail_y0 + 100}] [expr {max($far, $far_in) - 100}] [expr {$rail_y1 - 100}]] \
        [list m3 [expr {min($far, $s * 103000)}] $rail_y0 [expr {max($far, $s * 103000)}] $rail_y1]
}
lappend labels [list vss m4 -114000 $rail_y0 -106000 [expr {$rail_y0 + 2000}]]
# the bias's vss bus, over Metal5 past its other buses
set bv_y0 [expr {$bias_y - 10775}]
set bv_y1 [expr {$bias_y - 9175}]
lappend shapes [list via4 -39900 [expr {$bv_y0 + 100}] -38100 [expr {$bv_y1 - 100}]] \
    [list m5 -40000 [expr {$bias_y - 20800}] -38000 $bv_y1] \
    [list via4 -39900 [expr {$bias_y - 20700}] -38100 [expr {$bias_y - 20100}]] \
    [list m4 -40000 $exit_y0 -38000 [expr {$bias_y - 20000}]]
# the tank's vss spine on the right, down on Metal2 to the right exit
lappend shapes [list via1 69900 -202370 70700 -201570] \
    [list m2 69800 $exit_y0 70800 -201470] \
    [vco::field via2 69800 $exit_y0 70800 $exit_y1] [list m3 69800 $exit_y0 70800 $exit_y1] \
    [vco::field via3 69800 $exit_y0 70800 $exit_y1]

# VDDB: the buffer's vddb bus down the centre to the pads' inner rails
set vb_y0 [expr {$buffer_dy - 67815}]
set vb_y1 [expr {$buffer_dy - 67015}]
lappend shapes [list m4 -7400 $vb_y0 1000 $vb_y1] [list m4 -1000 $rail_y0 1000 $vb_y1] \
    [list via3 -900 [expr {$rail_y0 + 100}] 900 [expr {$rail_y1 - 100}]] \
    [list m3 -17000 $rail_y0 17000 $rail_y1]
lappend labels [list vddb m4 -1000 [expr {$rail_y1 + 500}] 1000 [expr {$rail_y1 + 2500}]]

# OUTPUTS from the buffer's output buses to the pads on TopMetal2, 6 um for 6 mA
foreach {net side} {outp -1 outn 1} {
    set o0 [expr {$buffer_dy - 8600}]
    set o1 [expr {$buffer_dy - 2600}]
    set x0 [expr {$side < 0 ? -46100 : 40000}]
    set x1 [expr {$side < 0 ? -40000 : 46100}]
    lappend shapes {*}[vco::top_stack $x0 $o0 $x1 $o1] \
        [list m7 $x0 [expr {$pad_y + 75000}] $x1 $o1]
    lappend labels [list $net m7 $x0 [expr {$pad_y + 75000}] $x1 [expr {$pad_y + 77000}]]
}

# the DC lines and the centre tap's via fields, in um, for doc/vco_layout.md's table
foreach shape $shapes {
    lassign $shape layer x0 y0 x1 y1
    set what ""
    if {$layer in {via5 via6} && $x0 == -1500 || $layer eq "via6" && $x0 == -1000} {set what ct}
    if {$layer eq "m7" && $x0 == -1000} {set what ct}
    if {$layer eq "m3" && $x0 == -80000 && $x1 == -14125} {set what vddc}
    if {$layer eq "m4" && abs($x0) == 114000 || $layer eq "m4" && abs($x1) == 114000} {set what vss}
    if {$layer eq "m4" && ($x0 == -56000 && $x1 == -52000 || $x0 == 52000)} {set what vss_pair}
    if {$layer eq "m7" && ($x0 == -46100 || $x1 == 46100)} {set what output}
    if {$what ne ""} {
        puts [format "dc %s %s %.3f %.3f %.3f %.3f" $what $layer [expr {$x0 / 1e3}] [expr {$y0 / 1e3}] \
                  [expr {$x1 / 1e3}] [expr {$y1 / 1e3}]]
    }
}

# DRAWING, the ports in the schematic's order
set order {vddc vddb vss tune en iref outp outn}
set labels [lsort -command {apply {{a b} {
    expr {[lsearch $::order [lindex $a 0]] - [lsearch $::order [lindex $b 0]]}
}}} $labels]
set plan [dict create shapes $shapes labels $labels nets $nets]
beltank::draw_with_pcells vco $plan [dict get $tank resistors]
foreach {name path} {spiral_4n1 build/spiral/spiral_4n1.gds vco_pair build/gds/vco_pair.gds
        vco_bias build/gds/vco_bias.gds vco_buffer build/gds/vco_buffer.gds analog_pad build/gds/analog_pad.gds} {
    if {[cellname list exists $name] eq "0"} {
        set readonly [gds readonly]
        gds readonly true
        gds read $path
        gds readonly $readonly
    }
}
load vco -silent
foreach {name orient x y} [list spiral_4n1 "" 0 0 vco_pair "" 0 $pair_dy vco_buffer "" 0 $buffer_dy \
        vco_bias v $bias_x $bias_y analog_pad "" $pad_p_x $pad_y analog_pad h $pad_n_x $pad_y] {
    box values [beltank::um $x] [beltank::um $y] [beltank::um $x] [beltank::um $y]
    getcell $name {*}$orient child 0 0 parent [beltank::um $x] [beltank::um $y]
}
select clear
gds write build/gds/vco.gds
quit -noprompt
