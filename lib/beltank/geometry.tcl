# Shapes are lists {layer x0 y0 x1 y1} in nm, with Magic's layer names.
# Labels are lists {name layer x0 y0 x1 y1}.

namespace eval beltank::rule {
    variable sd_inner    380  ;# diffusion between two gates, one contact column
    variable sd_end      340  ;# diffusion beyond the outer gate
    variable cont        160
    variable cont_gate   110
    variable cont_enc     70
    variable strip       210  ;# Metal1 over a contact column, wide enough for Via1
    variable via         200
    variable endcap      180
    variable bar_low     210  ;# gate bar above the diffusion edge
    variable bar_high    510
    variable pc_low      280
    variable pc_high     440
    variable strap_low   230
    variable m1_space    180
    variable m2_space    210
    variable m2_wide     390
    variable m2_wide_space 240
    variable ring_gap    500  ;# device outline to the inner edge of its ring
    variable nwell_tap   240
    variable nwell_pdiff 310
    variable ring_min    300
    variable ring_max   2000
    variable row_gap    1000  ;# between rows stacked in one ring
    variable m3_wide_space 240
}

proc beltank::snap_down {nm} {
    return [expr {($nm / 5) * 5}]
}

proc beltank::bbox {shapes} {
    set first [lindex $shapes 0]
    lassign [lrange $first 1 4] x0 y0 x1 y1
    foreach shape $shapes {
        lassign [lrange $shape 1 4] a b c d
        if {$a < $x0} {set x0 $a}
        if {$b < $y0} {set y0 $b}
        if {$c > $x1} {set x1 $c}
        if {$d > $y1} {set y1 $d}
    }
    return [list $x0 $y0 $x1 $y1]
}

proc beltank::shift {items dx dy {first 1}} {
    set out {}
    foreach item $items {
        set head [lrange $item 0 [expr {$first - 1}]]
        lassign [lrange $item $first end] x0 y0 x1 y1
        lappend out [concat $head [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                                        [expr {$x1 + $dx}] [expr {$y1 + $dy}]]]
    }
    return $out
}

# M2 track width and spacing for three tracks over a finger of width w.
proc beltank::tracks {w} {
    upvar #0 beltank::rule::m2_space space beltank::rule::m2_wide wide \
        beltank::rule::m2_wide_space wide_space
    set width [snap_down [expr {($w - 2 * $space) / 3}]]
    if {$width > $wide} {
        set width [snap_down [expr {($w - 2 * $wide_space) / 3}]]
        if {$width <= $wide} {
            set width $wide
        } elseif {$width > 2000} {
            set width 2000
        }
    }
    return $width
}

# Smallest finger width that holds the three M2 tracks.
proc beltank::row_wmin {} {
    upvar #0 beltank::rule::via via beltank::rule::m2_space space
    return [expr {3 * $via + 2 * $space}]
}

# GUARD RING
proc beltank::ring_plan {type box width} {
    upvar #0 beltank::rule::cont_enc enc beltank::rule::nwell_tap nwell_tap
    lassign $box x0 y0 x1 y1
    set X0 [expr {$x0 - $width}]
    set Y0 [expr {$y0 - $width}]
    set X1 [expr {$x1 + $width}]
    set Y1 [expr {$y1 + $width}]
    if {$type eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    set sides [list \
        [list $X0 $Y0 $X1 $y0] [list $X0 $y1 $X1 $Y1] \
        [list $X0 $y0 $x0 $y1] [list $x1 $y0 $X1 $y1]]
    set shapes {}
    if {$type eq "n"} {
        lappend shapes [list nwell [expr {$X0 - $nwell_tap}] [expr {$Y0 - $nwell_tap}] \
                            [expr {$X1 + $nwell_tap}] [expr {$Y1 + $nwell_tap}]]
    }
    foreach side $sides {
        lappend shapes [concat $diff $side]
    }
    # contact ring, inset from the diffusion
    set a [expr {$X0 + $enc}]
    set b [expr {$Y0 + $enc}]
    set c [expr {$X1 - $enc}]
    set d [expr {$Y1 - $enc}]
    set e [expr {$x0 - $enc}]
    set f [expr {$y0 - $enc}]
    set g [expr {$x1 + $enc}]
    set h [expr {$y1 + $enc}]
    foreach side [list [list $a $b $c $f] [list $a $h $c $d] \
                      [list $a $f $e $h] [list $g $f $c $h]] {
        lappend shapes [concat $cont $side]
    }
    foreach side $sides {
        lappend shapes [concat m1 $side]
    }
    return [dict create shapes $shapes outer [list $X0 $Y0 $X1 $Y1] \
                label [list m1 [expr {($X0 + $X1) / 2 - 200}] $Y0 [expr {($X0 + $X1) / 2 + 200}] $y0]]
}

# FINGER ROW
# units: device names in order, each a pair of fingers around a shared drain.
# devices: name -> {drain NET gate NET side top|bottom}.
# tracks: the three M2 nets from top to bottom, sources in the middle.
proc beltank::row_plan {type w l units devices dummies tracks} {
    foreach name {sd_inner sd_end cont cont_gate cont_enc strip via endcap \
                  bar_low bar_high pc_low pc_high strap_low m1_space nwell_pdiff} {
        upvar #0 beltank::rule::$name $name
    }
    lassign $tracks top_net source_net bottom_net

    # fingers: dummies, pairs of unit fingers, dummies
    set fingers {}
    for {set i 0} {$i < $dummies} {incr i} {lappend fingers dummy}
    foreach unit $units {lappend fingers $unit $unit}
    for {set i 0} {$i < $dummies} {incr i} {lappend fingers dummy}
    set count [llength $fingers]
    set pitch [expr {$l + $sd_inner}]

    set gate_x {}
    for {set i 0} {$i < $count} {incr i} {
        lappend gate_x [expr {$sd_end + $i * $pitch}]
    }
    # contact column centres, one per diffusion region
    set column_x {}
    for {set j 0} {$j < $count} {incr j} {
        lappend column_x [expr {[lindex $gate_x $j] - $cont_gate - $cont / 2}]
    }
    lappend column_x [expr {[lindex $gate_x end] + $l + $cont_gate + $cont / 2}]
    set length [expr {[lindex $gate_x end] + $l + $sd_end}]

    # net of each diffusion region
    set region_net {}
    for {set j 0} {$j <= $count} {incr j} {
        set net $source_net
        if {$j > $dummies && $j < $count - $dummies && ($j - $dummies) % 2 == 1} {
            set unit [lindex $fingers [expr {$j - 1}]]
            set net [dict get $devices $unit drain]
        }
        lappend region_net $net
    }

    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set diffc [expr {$type eq "n" ? "ndc" : "pdc"}]
    set shapes [list [list $diff 0 0 $length $w]]

    # M2 tracks
    set tw [tracks $w]
    set mid0 [snap_down [expr {($w - $tw) / 2}]]
    set track_y [dict create \
        $top_net [list [expr {$w - $tw}] $w] \
        $source_net [list $mid0 [expr {$mid0 + $tw}]] \
        $bottom_net [list 0 $tw]]
    set track_x0 [expr {[lindex $column_x 0] - $via / 2 - 45}]
    set track_x1 [expr {[lindex $column_x end] + $via / 2 + 45}]
    set labels {}
    foreach net $tracks {
        lassign [dict get $track_y $net] y0 y1
        lappend shapes [list m2 $track_x0 $y0 $track_x1 $y1]
        lappend labels [list $net m2 $track_x0 $y0 [expr {$track_x0 + $via}] $y1]
    }

    # contact columns, Metal1 strips and Via1 to each region's track
    set top_strap_net ""
    set bottom_strap_net ""
    foreach unit $units {
        set side [dict get $devices $unit side]
        set gate [dict get $devices $unit gate]
        set ${side}_strap_net $gate
    }
    set first_active $dummies
    set last_active [expr {$count - $dummies}]
    set strap_x0 [expr {[lindex $column_x $first_active] - $via / 2 - 50}]
    set strap_x1 [expr {[lindex $column_x $last_active] + $via / 2 + 50}]
    set strap_top [expr {$w + $bar_high}]
    for {set j 0} {$j <= $count} {incr j} {
        set x [lindex $column_x $j]
        lappend shapes [list $diffc [expr {$x - $cont / 2}] $cont_enc [expr {$x + $cont / 2}] [expr {$w - $cont_enc}]]
        set y0 -50
        set y1 [expr {$w + 50}]
        if {$dummies > 0 && $j == 0 || $dummies > 0 && $j == $count} {
            set y1 $strap_top
        }
        lappend shapes [list m1 [expr {$x - $strip / 2}] $y0 [expr {$x + $strip / 2}] $y1]
        lassign [dict get $track_y [lindex $region_net $j]] t0 t1
        lappend shapes [list via1 [expr {$x - $via / 2}] $t0 [expr {$x + $via / 2}] $t1]
    }

    # gate fingers
    set bottom_strap_low [expr {-$bar_high}]
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $gate_x $i]
        set unit [lindex $fingers $i]
        set side top
        if {$unit ne "dummy"} {
            set side [dict get $devices $unit side]
        }
        set y0 [expr {$side eq "bottom" ? -$bar_high : -$endcap}]
        set y1 [expr {$side eq "top" ? $w + $bar_high : $w + $endcap}]
        lappend shapes [list poly $x $y0 [expr {$x + $l}] $y1]
    }

    # gate bars with poly contacts, one per unit
    for {set i $dummies} {$i < $count - $dummies} {incr i 2} {
        set unit [lindex $fingers $i]
        set x0 [lindex $gate_x $i]
        set x1 [expr {[lindex $gate_x [expr {$i + 1}]] + $l}]
        if {[dict get $devices $unit side] eq "top"} {
            set b0 [expr {$w + $bar_low}]
            set b1 [expr {$w + $bar_high}]
            set c0 [expr {$w + $pc_low}]
            set c1 [expr {$w + $pc_high}]
        } else {
            set b0 [expr {-$bar_high}]
            set b1 [expr {-$bar_low}]
            set c0 [expr {-$pc_high}]
            set c1 [expr {-$pc_low}]
        }
        lappend shapes [list poly $x0 $b0 $x1 $b1]
        lappend shapes [list pc [expr {$x0 + $cont_enc}] $c0 [expr {$x1 - $cont_enc}] $c1]
    }

    # gate straps and the jumpers that join them to their drain tracks
    foreach side {top bottom} {
        set net [set ${side}_strap_net]
        if {$net eq ""} continue
        if {$side eq "top"} {
            if {$net ne $top_net} {
                error "row_plan: top gates on $net need the top track"
            }
            set s0 [expr {$w + $strap_low}]
            set s1 [expr {$w + $bar_high}]
            set v0 [expr {$w + $strap_low + 40}]
            set v1 [expr {$v0 + $via}]
            lassign [dict get $track_y $net] j0 j1
            set j1 [expr {$v1 + 45}]
        } else {
            if {$net ne $bottom_net} {
                error "row_plan: bottom gates on $net need the bottom track"
            }
            set s0 [expr {-$bar_high}]
            set s1 [expr {-$strap_low}]
            set v1 [expr {-$strap_low - 40}]
            set v0 [expr {$v1 - $via}]
            lassign [dict get $track_y $net] j0 j1
            set j0 [expr {$v0 - 45}]
        }
        lappend shapes [list m1 $strap_x0 $s0 $strap_x1 $s1]
        foreach j [list $first_active $last_active] {
            set x [lindex $column_x $j]
            lappend shapes [list via1 [expr {$x - $via / 2}] $v0 [expr {$x + $via / 2}] $v1]
            lappend shapes [list m2 [expr {$x - $via / 2}] $j0 [expr {$x + $via / 2}] $j1]
        }
    }

    # dummy gates tied to the sources through a pad at each end
    if {$dummies > 0} {
        set y0 [expr {$w + $strap_low}]
        set b0 [expr {$w + $bar_low}]
        set c0 [expr {$w + $pc_low}]
        set c1 [expr {$w + $pc_high}]

        set left [lindex $column_x 0]
        set pad_x1 [expr {$strap_x0 - $m1_space}]
        set pc_x0 [expr {$left + 20}]
        set last_dummy [expr {[lindex $gate_x [expr {$dummies - 1}]] + $l}]
        set pc_x1 [expr {min($pad_x1, $last_dummy - $cont_enc)}]
        lappend shapes [list m1 [expr {$left - $strip / 2}] $y0 $pad_x1 $strap_top]
        lappend shapes [list poly [expr {$pc_x0 - $cont_enc}] $b0 $last_dummy $strap_top]
        lappend shapes [list pc $pc_x0 $c0 $pc_x1 $c1]

        set right [lindex $column_x end]
        set pad_x0 [expr {$strap_x1 + $m1_space}]
        set pc_x1 [expr {$right - 20}]
        set first_dummy [lindex $gate_x [expr {$count - $dummies}]]
        set pc_x0 [expr {max($pad_x0, $first_dummy + $cont_enc)}]
        lappend shapes [list m1 $pad_x0 $y0 [expr {$right + $strip / 2}] $strap_top]
        lappend shapes [list poly $first_dummy $b0 [expr {$pc_x1 + $cont_enc}] $strap_top]
        lappend shapes [list pc $pc_x0 $c0 $pc_x1 $c1]
    }

    if {$type eq "p"} {
        set shapes [linsert $shapes 0 [list nwell -$nwell_pdiff -$nwell_pdiff \
            [expr {$length + $nwell_pdiff}] [expr {$w + $nwell_pdiff}]]]
    }

    return [dict create shapes $shapes labels $labels fingers $fingers \
                column_x $column_x region_net $region_net track_width $tw]
}

# Places a row inside its optional ring and moves the cell to the origin.
proc beltank::finish {type row ring ring_width} {
    upvar #0 beltank::rule::ring_gap gap
    set shapes [dict get $row shapes]
    set labels [dict get $row labels]
    set ring_box ""
    if {$ring} {
        set metal {}
        foreach shape $shapes {
            if {[lindex $shape 0] ne "nwell"} {lappend metal $shape}
        }
        lassign [bbox $metal] x0 y0 x1 y1
        set ring_box [list [expr {$x0 - $gap}] [expr {$y0 - $gap}] \
                          [expr {$x1 + $gap}] [expr {$y1 + $gap}]]
        set ring_plan [ring_plan [expr {$type eq "n" ? "p" : "n"}] $ring_box $ring_width]
        if {$type eq "p"} {
            # the ring's well replaces the row's own
            set shapes [lrange $shapes 1 end]
        }
        set shapes [concat [dict get $ring_plan shapes] $shapes]
        lappend labels [concat bulk [dict get $ring_plan label]]
    }
    lassign [bbox $shapes] x0 y0 x1 y1
    set dx [expr {-$x0}]
    set dy [expr {-$y0}]
    set shapes [shift $shapes $dx $dy]
    set labels [shift $labels $dx $dy 2]
    if {$ring_box ne ""} {
        set ring_box [lrange [lindex [shift [list [concat box $ring_box]] $dx $dy] 0] 1 end]
    }
    set ports [dict create]
    foreach label $labels {
        dict set ports [lindex $label 0] [lrange $label 1 end]
    }
    return [dict create shapes $shapes labels $labels ports $ports \
                size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]] \
                ring_box $ring_box fingers [dict get $row fingers] \
                track_width [dict get $row track_width]]
}
