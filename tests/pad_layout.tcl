# errorcode and message, or "no error"
proc padl_refusal {kind params} {
    if {[catch {beltank::${kind}_plan $params} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

# The primitive and parameters that layout/NAME.tcl draws
proc padl_sample {name} {
    layout_sample $name {rf_pad analog_pad}
}

proc padl_plan {sample {changes {}}} {
    lassign $sample kind params
    beltank::${kind}_plan [dict merge $params $changes]
}

# Kind, parameters and plan of any sample, varactor_array or pad.
proc padl_any_sample {name} {
    if {[string match prim_varactor_array* $name]} {
        set params [varray_sample $name]
        return [list varactor_array $params [varray_plan $params]]
    }
    lassign [padl_sample $name] kind params
    list $kind $params [padl_plan [list $kind $params]]
}

# GEOMETRY HELPERS
# box of a shape, label or port
proc padl_box {item} {
    set box [lrange $item end-3 end]
    if {[llength $item] < 5} {
        error "garbled shape '$item'"
    }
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

proc padl_layer {plan layer} {
    lsearch -all -inline -exact -index 0 [dict get $plan shapes] $layer
}

proc padl_boxes {shapes} {
    if {[llength $shapes] == 0} {
        error "no shapes"
    }
    lmap shape $shapes {padl_box $shape}
}

# The analog pad's plan has no footprint of its own, so it is taken about the centre.
proc padl_analog_footprint {plan size} {
    lassign [dict get $plan centre] x y
    set half [expr {int(round($size * 500))}]
    list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# reach past each footprint edge
proc padl_beyond {item footprint} {
    lassign [padl_box $item] x0 y0 x1 y1
    lassign [padl_box [concat footprint $footprint]] X0 Y0 X1 Y1
    set reach [dict create]
    foreach side {bottom top left right} distance [list [expr {$Y0 - $y0}] [expr {$y1 - $Y1}] \
                                                       [expr {$X0 - $x0}] [expr {$x1 - $X1}]] {
        if {$distance > 0} {dict set reach $side $distance}
    }
    return $reach
}

# footprint edges wholly passed, touching included
proc padl_outside {item footprint} {
    lassign [padl_box $item] x0 y0 x1 y1
    lassign [padl_box [concat footprint $footprint]] X0 Y0 X1 Y1
    set sides {}
    if {$y1 <= $Y0} {lappend sides bottom}
    if {$y0 >= $Y1} {lappend sides top}
    if {$x1 <= $X0} {lappend sides left}
    if {$x0 >= $X1} {lappend sides right}
    return $sides
}

proc padl_opposite {side} {
    dict get {bottom top top bottom left right right left} $side
}

# shapes too close below the footprint
proc padl_near_bottom {plan footprint layers distance} {
    set shapes {}
    foreach layer $layers {
        lappend shapes {*}[padl_layer $plan $layer]
    }
    if {[llength $shapes] == 0} {
        error "no shapes on $layers"
    }
    set near 0
    foreach shape $shapes {
        if {[lindex [padl_box $shape] 3] > [lindex $footprint 1] - $distance} {incr near}
    }
    return $near
}

# reach of every Metal1 shape that leaves the footprint
proc padl_crossing {plan footprint} {
    set shapes [padl_layer $plan m1]
    if {[llength $shapes] == 0} {
        error "no Metal1 in the plan"
    }
    set crossing {}
    foreach shape $shapes {
        set reach [padl_beyond $shape $footprint]
        if {[dict size $reach] > 0} {lappend crossing $reach}
    }
    return $crossing
}

# overlap, shared edge or shared corner
proc padl_touch {a b} {
    lassign $a x0 y0 x1 y1
    lassign $b u0 v0 u1 v1
    expr {$x0 <= $u1 && $u0 <= $x1 && $y0 <= $v1 && $v0 <= $y1}
}

# Counts of strips (Metal1 inside the footprint, long in the given direction), bars,
# touching strip pairs and bars that touch every strip.
proc padl_comb {plan footprint direction} {
    set strips {}
    set bars {}
    foreach shape [padl_layer $plan m1] {
        if {[dict size [padl_beyond $shape $footprint]] > 0} continue
        lassign [padl_box $shape] x0 y0 x1 y1
        set long [expr {$direction eq "vertical" ? $y1 - $y0 > $x1 - $x0 : $x1 - $x0 > $y1 - $y0}]
        if {$long} {
            lappend strips [list $x0 $y0 $x1 $y1]
        } else {
            lappend bars [list $x0 $y0 $x1 $y1]
        }
    }
    if {[llength $strips] == 0} {
        error "no Metal1 strips inside the pad"
    }
    set pairs 0
    foreach a $strips {
        foreach b $strips {
            if {$a ne $b && [padl_touch $a $b]} {incr pairs}
        }
    }
    set full 0
    foreach bar $bars {
        set all 1
        foreach strip $strips {
            if {![padl_touch $bar $strip]} {set all 0}
        }
        incr full $all
    }
    list [llength $strips] [llength $bars] [expr {$pairs / 2}] $full
}

# UNION GRID
# cut positions, one spare cell all round
proc padl_cuts {boxes} {
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    list [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]] \
        [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
}

# cells of a box on the cuts
proc padl_cells {xs ys box} {
    lassign $box x0 y0 x1 y1
    set i1 [lsearch -exact -integer -sorted $xs $x1]
    set j1 [lsearch -exact -integer -sorted $ys $y1]
    set cells {}
    for {set i [lsearch -exact -integer -sorted $xs $x0]} {$i < $i1} {incr i} {
        for {set j [lsearch -exact -integer -sorted $ys $y0]} {$j < $j1} {incr j} {
            lappend cells $i,$j
        }
    }
    return $cells
}

proc padl_paint {xs ys boxes} {
    set covered [dict create]
    foreach box $boxes {
        foreach cell [padl_cells $xs $ys $box] {
            dict set covered $cell 1
        }
    }
    return $covered
}

# Uncovered cells reached from the given cells. Cells that meet at a corner count as
# neighbours, so metal or diffusion that touches only at a corner leaves a way through.
proc padl_flood {xs ys covered start} {
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set reached [dict create]
    set queue {}
    foreach cell $start {
        if {![dict exists $covered $cell]} {
            dict set reached $cell 1
            lappend queue $cell
        }
    }
    while {[llength $queue] > 0} {
        set queue [lassign $queue cell]
        lassign [split $cell ,] i j
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $columns || $b >= $rows} continue
            if {[dict exists $covered $a,$b] || [dict exists $reached $a,$b]} continue
            dict set reached $a,$b 1
            lappend queue $a,$b
        }
    }
    return $reached
}

# closed loops in the union
proc padl_holes {shapes} {
    set boxes [padl_boxes $shapes]
    lassign [padl_cuts $boxes] xs ys
    set covered [padl_paint $xs $ys $boxes]
    set seen [padl_flood $xs $ys $covered {0,0}]
    set holes 0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            if {[dict exists $covered $i,$j] || [dict exists $seen $i,$j]} continue
            set seen [dict merge $seen [padl_flood $xs $ys $covered [list $i,$j]]]
            incr holes
        }
    }
    return $holes
}

# 1 if a closed ring surrounds the box
proc padl_enclosed {shapes item} {
    set box [padl_box $item]
    set boxes [padl_boxes $shapes]
    lassign [padl_cuts [concat $boxes [list $box]]] xs ys
    set covered [padl_paint $xs $ys $boxes]
    set inner [padl_cells $xs $ys $box]
    foreach cell $inner {
        if {[dict exists $covered $cell]} {return 0}
    }
    set reached [padl_flood $xs $ys $covered {0,0}]
    foreach cell $inner {
        if {[dict exists $reached $cell]} {return 0}
    }
    return 1
}

# 1 if the union covers the box
proc padl_covered {shapes item} {
    set box [padl_box $item]
    set boxes [padl_boxes $shapes]
    lassign [padl_cuts [concat $boxes [list $box]]] xs ys
    set covered [padl_paint $xs $ys $boxes]
    foreach cell [padl_cells $xs $ys $box] {
        if {![dict exists $covered $cell]} {return 0}
    }
    return 1
}

# shapes and labels off the 5 nm grid
proc padl_off_grid {plan} {
    set items [concat [dict get $plan shapes] [dict get $plan labels]]
    if {[llength $items] == 0} {
        error "no shapes"
    }
    set off 0
    foreach item $items {
        foreach value [padl_box $item] {
            if {$value % 5 != 0} {
                incr off
                break
            }
        }
    }
    return $off
}

# EDGE CHECKS
# The passivation opening, which the kit's PCell puts 2.1 um inside the footprint.
proc padl_opening {footprint} {
    lassign [padl_box [concat footprint $footprint]] x0 y0 x1 y1
    set opening [list [expr {$x0 + 2100}] [expr {$y0 + 2100}] [expr {$x1 - 2100}] [expr {$y1 - 2100}]]
    padl_box [concat opening $opening]
}

# shapes of a layer whose corners are swapped or meet
proc padl_swapped {plan layer} {
    set shapes [padl_layer $plan $layer]
    if {[llength $shapes] == 0} {
        error "no shapes on $layer"
    }
    set swapped 0
    foreach shape $shapes {
        lassign $shape - x0 y0 x1 y1
        foreach value [list $x0 $y0 $x1 $y1] {
            if {![string is entier -strict $value]} {
                error "garbled shape '$shape'"
            }
        }
        if {$x0 >= $x1 || $y0 >= $y1} {incr swapped}
    }
    return $swapped
}

# For each diode: its layer, the space in whole nm from its Metal1 (the Metal1 that covers
# it) to the nearest Metal1 that does not touch that, and the space that the Metal1 needs,
# 0.6 um where it is wider than 10 um (M1.f) and 0.18 um elsewhere (M1.b).
proc padl_diode_spaces {plan} {
    set diodes [concat [padl_layer $plan ndiode] [padl_layer $plan pdiode]]
    if {[llength $diodes] == 0} {
        error "no diode in the plan"
    }
    set metal [lmap shape [padl_layer $plan m1] {padl_box $shape}]
    set result {}
    foreach diode $diodes {
        lassign [padl_box $diode] x0 y0 x1 y1
        set own {}
        foreach box $metal {
            lassign $box a b c d
            if {$a <= $x0 && $b <= $y0 && $c >= $x1 && $d >= $y1} {lappend own $box}
        }
        if {[llength $own] == 0} {
            error "no Metal1 over '$diode'"
        }
        set need 180
        foreach box $own {
            lassign $box a b c d
            if {min($c - $a, $d - $b) > 10000} {set need 600}
        }
        set nearest ""
        foreach box $metal {
            set touching 0
            foreach mine $own {
                if {[padl_touch $box $mine]} {set touching 1}
            }
            if {$touching} continue
            foreach mine $own {
                set space [expr {int(floor([varray_space $box $mine]))}]
                if {$nearest eq "" || $space < $nearest} {set nearest $space}
            }
        }
        lappend result [list [lindex $diode 0] $nearest $need]
    }
    return $result
}

# VIAS
set padl_via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6} via6 {m6 m7}}

# The count of via shapes, and of those that the union of the metal below or the union of
# the metal above leaves partly bare.
proc padl_via_strays {shapes} {
    if {[llength $shapes] == 0} {
        error "no shapes"
    }
    set metal [dict create]
    foreach shape $shapes {
        dict lappend metal [lindex $shape 0] $shape
    }
    set vias 0
    set strays 0
    foreach shape $shapes {
        set layer [lindex $shape 0]
        if {![dict exists $::padl_via_metals $layer]} continue
        incr vias
        lassign [padl_box $shape] x0 y0 x1 y1
        foreach level [dict get $::padl_via_metals $layer] {
            set under {}
            if {[dict exists $metal $level]} {
                foreach plate [dict get $metal $level] {
                    lassign $plate - a b c d
                    if {$a < $x1 && $x0 < $c && $b < $y1 && $y0 < $d} {lappend under $plate}
                }
            }
            if {[llength $under] == 0 || ![padl_covered $under $shape]} {
                incr strays
                break
            }
        }
    }
    list $vias $strays
}

# The plan's shapes with the metal that the kit's PCells add: the pad's TopMetal2 over its
# footprint, and the Metal1 pads of each rppd.
proc padl_with_pcells {kind params plan} {
    set shapes [dict get $plan shapes]
    switch $kind {
        rf_pad {
            lappend shapes [concat m7 [dict get $plan pad]]
        }
        analog_pad {
            lappend shapes [concat m7 [padl_analog_footprint $plan [dict get $params pad size]]]
        }
        varactor_array {
            lappend shapes {*}[varray_rppd_pads $plan [dict get $params resistors]]
        }
        default {
            error "no PCells known for $kind"
        }
    }
    return $shapes
}

# RF PAD PARAMETER ERRORS
set padl_rf_cases {
    unknown-key      colour      {gds g size 60 colour red}
        {rf_pad: colour is not a parameter*}
    not-a-dict       parameters  {gds g size}
        {rf_pad: parameters must be a dict*}
    missing-gds      gds         {size 60}
        {rf_pad: gds is missing}
    missing-size     size        {gds g}
        {rf_pad: size is missing}
    size-low         size        {gds g size 34.195}
        {rf_pad: size = 34.195 um is below 34.2 um, which leaves the kit's smallest recommended opening of 30 um (Pad.aR) inside the 2.1 um rim}
    size-high        size        {gds g size 150.005}
        {rf_pad: size = 150.005 um is above 150.000 um}
    size-grid        size        {gds g size 60.002}
        {rf_pad: size = 60.002 um is off the 0.005 um grid}
    size-text        size        {gds g size wide}
        {rf_pad: size = 'wide' is not a number}
    exit-width-low   exit_width  {gds g size 60 exit_width 1.995}
        {rf_pad: exit_width = 1.995 um is below 2 um}
    exit-width-high  exit_width  {gds g size 60 exit_width 30.005}
        {rf_pad: exit_width = 30.005 um is above 30 um, beyond which TopMetal2 needs slits}
    exit-length-low  exit_length {gds g size 60 exit_length 6.995}
        {rf_pad: exit_length = 6.995 um is below 7 um, the kit's recommended exit length}
    exit-length-high exit_length {gds g size 60 exit_length 100.005}
        {rf_pad: exit_length = 100.005 um is above 100* um}
    exit-length-grid exit_length {gds g size 60 exit_length 10.001}
        {rf_pad: exit_length = 10.001 um is off the 0.005 um grid}
    exit-side        exit_side   {gds g size 60 exit_side north}
        {rf_pad: exit_side = 'north' must be one of bottom, top, left, right}
    shield           shield      {gds g size 60 shield metal2}
        {rf_pad: shield = 'metal2' must be one of metal1, none}
    pitch-low        pitch       {gds g size 60 pitch 0.455 slot 0.3}
        {rf_pad: pitch = 0.455 um is below 0.46 um*}
    slot-low         slot        {gds g size 60 slot 0.295}
        {rf_pad: slot = 0.295 um is below 0.3 um*}
    slot-strip       slot        {gds g size 60 pitch 0.46 slot 0.305}
        {rf_pad: slot = 0.305 um leaves strips below 0.160 um at a pitch of 0.46 um}
    strip-high       pitch       {gds g size 60 pitch 10.505 slot 0.5}
        {rf_pad: pitch = 10.505 um with slots of 0.5 um leaves strips above 10 um, beside which Metal1 needs 0.6 um slots (M1.f)}
    inset-room       inset       {gds g size 60 inset 28.505}
        {rf_pad: inset = 28.505 um leaves no room for the shield}
    vss-exit-low     vss_exit    {gds g size 60 vss_exit 6.995}
        {rf_pad: vss_exit = 6.995 um is below 7 um*}
    vss-exit-high    vss_exit    {gds g size 60 vss_exit 100.005}
        {rf_pad: vss_exit = 100.005 um is above 100* um}
}
foreach {name key params pattern} $padl_rf_cases {
    test padl-rf-param-$name "refused with the key $key: $params" {
        set result [padl_refusal rf_pad $params]
        lassign $result code message
        expr {$code eq [list BELTANK PARAM rf_pad $key] && [string match $pattern $message]
              ? "refused" : $result}
    } refused
}

# just inside each limit
set padl_rf_accepted {
    size-min        {gds g size 34.2}
    size-max        {gds g size 150}
    exit-width-min  {gds g size 60 exit_width 2}
    exit-width-max  {gds g size 60 exit_width 30}
    exit-length-min {gds g size 60 exit_length 7}
    exit-length-max {gds g size 60 exit_length 100}
    pitch-min       {gds g size 60 pitch 0.46 slot 0.3}
    strip-min       {gds g size 60 pitch 2 slot 1.84}
    strip-max       {gds g size 60 pitch 10.5 slot 0.5}
    inset-max       {gds g size 60 inset 28.5}
    vss-exit-min    {gds g size 60 vss_exit 7}
    vss-exit-max    {gds g size 60 vss_exit 100}
    shield-none     {gds g size 60 shield none}
}
foreach {name params} $padl_rf_accepted {
    test padl-rf-limit-$name "accepted: $params" {
        padl_refusal rf_pad $params
    } {no error}
}

test padl-rf-size-nan {a size of nan is refused as a parameter} {
    lrange [lindex [padl_refusal rf_pad {gds g size nan}] 0] 0 3
} {BELTANK PARAM rf_pad size}

# RF PAD GEOMETRY
test padl-rf-sample-params {layout/prim_rf_pad.tcl passes the 60 um pad with its exit at the bottom} {
    lassign [padl_sample prim_rf_pad] kind params
    list $kind [dict get $params size] [dict get $params exit_side] [dict get $params pitch] \
        [dict get $params slot] [dict exists $params opening]
} {rf_pad 60 bottom 2.0 0.5 0}

foreach side {bottom top left right} {
    test padl-rf-ports-$side "exit $side: the pad port beyond that side, the vss port opposite" {
        set plan [padl_plan [padl_sample prim_rf_pad] [list exit_side $side]]
        set footprint [dict get $plan pad]
        set pad [dict get $plan ports pad]
        set vss [dict get $plan ports vss]
        list [lindex $pad 0] [padl_outside $pad $footprint] \
            [lindex $vss 0] [padl_outside $vss $footprint]
    } [list m7 $side m1 [padl_opposite $side]]

    test padl-rf-shield-$side "exit $side: only the vss exit leaves the pad, 8 um on the far side" {
        set plan [padl_plan [padl_sample prim_rf_pad] [list exit_side $side]]
        padl_crossing $plan [dict get $plan pad]
    } [list [list [padl_opposite $side] 8000]]

    test padl-rf-comb-$side "exit $side: one bar touches every strip, no strips touch, no loop" {
        set plan [padl_plan [padl_sample prim_rf_pad] [list exit_side $side]]
        set direction [expr {$side in {bottom top} ? "vertical" : "horizontal"}]
        list {*}[padl_comb $plan [dict get $plan pad] $direction] [padl_holes [padl_layer $plan m1]]
    } {29 1 0 1 0}
}

test padl-rf-vss-exit-min {a 7 um vss exit reaches exactly 7 um past the footprint (Pad.fR)} {
    set plan [beltank::rf_pad_plan {gds g size 60 vss_exit 7}]
    padl_crossing $plan [dict get $plan pad]
} {{top 7000}}

test padl-rf-second {layout/prim_rf_pad_2.tcl: 80 um, exit right, a comb of 0.7 um strips} {
    set sample [padl_sample prim_rf_pad_2]
    set plan [padl_plan $sample]
    set footprint [dict get $plan pad]
    list [dict get [lindex $sample 1] size] [padl_outside [dict get $plan ports pad] $footprint] \
        [padl_outside [dict get $plan ports vss] $footprint] \
        {*}[padl_comb $plan $footprint horizontal] [padl_holes [padl_layer $plan m1]]
} {80 right left 76 1 0 1 0}

test padl-rf-narrow-comb {at the narrowest pitch the comb still has one bar and no loop} {
    set plan [beltank::rf_pad_plan {gds g size 34.2 pitch 0.46 slot 0.3}]
    set comb [padl_comb $plan [dict get $plan pad] vertical]
    list {*}[lrange $comb 1 end] [padl_holes [padl_layer $plan m1]]
} {1 0 1 0}

test padl-rf-no-shield {with shield none there is no Metal1 and no vss port} {
    set plan [padl_plan [padl_sample prim_rf_pad] {shield none}]
    list [llength [padl_layer $plan m1]] [dict keys [dict get $plan ports]]
} {0 pad}

# ANALOG PAD PARAMETER ERRORS
set padl_analog_cases {
    unknown-key     colour    {pad {gds g size 60} colour red}
        {analog_pad: colour is not a parameter*}
    missing-pad     pad       {dantenna {w 3 l 3}}
        {analog_pad: pad is missing}
    pad-text        pad       {pad {gds g size}}
        {analog_pad: pad must be a dict of rf_pad parameters*}
    pad-side        pad       {pad {gds g size 60 exit_side left}}
        {analog_pad: pad exit_side = left*}
    pad-shield      pad       {pad {gds g size 60 shield none}}
        {analog_pad: pad shield = none*}
    dantenna-small  dantenna  {pad {gds g size 60} dantenna {w 0.475 l 3}}
        {analog_pad: dantenna = 0.475 um is below 0.48 um*}
    dpantenna-small dpantenna {pad {gds g size 60} dpantenna {w 3 l 0.475}}
        {analog_pad: dpantenna = 0.475 um is below 0.48 um*}
    dantenna-wide   dantenna  {pad {gds g size 60} dantenna {w 40.01 l 1.1}}
        {analog_pad: dantenna w = 40.01 um is above 40.000 um}
    dpantenna-wide  dpantenna {pad {gds g size 60} dpantenna {w 40.01 l 1.1}}
        {analog_pad: dpantenna w = 40.01 um is above 40.000 um}
    dantenna-long   dantenna  {pad {gds g size 60} dantenna {w 3 l 10.01}}
        {analog_pad: dantenna l = 10.01 um is above 10.000 um}
    dpantenna-long  dpantenna {pad {gds g size 60} dpantenna {w 3 l 10.01}}
        {analog_pad: dpantenna l = 10.01 um is above 10.000 um}
    dantenna-turned dantenna  {pad {gds g size 60} dantenna {w 1.1 l 40}}
        {analog_pad: dantenna l = 40 um is above 10.000 um}
    dantenna-no-l   dantenna  {pad {gds g size 60} dantenna {w 3}}
        {analog_pad: dantenna must be a dict of w and l, got 'w 3'}
    dpantenna-extra dpantenna {pad {gds g size 60} dpantenna {w 3 l 3 m 2}}
        {analog_pad: dpantenna must be a dict of w and l*}
    gap-low         gap       {pad {gds g size 60} gap 0.295}
        {analog_pad: gap = 0.295 um is below 0.3 um*}
    gap-high        gap       {pad {gds g size 60} gap 2.005}
        {analog_pad: gap = 2.005 um is above 2.000 um}
    ring-width-low  ring_width {pad {gds g size 60} ring_width 0.295}
        {analog_pad: ring_width = 0.295 um is below 0.3 um*}
    ring-width-high ring_width {pad {gds g size 60} ring_width 2.005}
        {analog_pad: ring_width = 2.005 um is above 2.000 um}
    exit-narrow     pad       {pad {gds g size 60 exit_width 7.99}}
        {analog_pad: pad exit of 7.990 by 10.000 um is too small for the 8 um via stack at its end*}
    exit-short      pad       {pad {gds g size 60 exit_length 7.995}}
        {analog_pad: pad exit of 10.000 by 7.995 um is too small for the 8 um via stack at its end*}
    exit-kit        pad       {pad {gds g size 34.2 exit_length 7 exit_width 3}}
        {analog_pad: pad exit of 3.000 by 7.000 um is too small for the 8 um via stack at its end*}
}
foreach {name key params pattern} $padl_analog_cases {
    test padl-analog-param-$name "refused with the key $key: $params" {
        set result [padl_refusal analog_pad $params]
        lassign $result code message
        expr {$code eq [list BELTANK PARAM analog_pad $key] && [string match $pattern $message]
              ? "refused" : $result}
    } refused
}

set padl_analog_accepted {
    diode-min    {pad {gds g size 60} dantenna {w 0.48 l 0.48} dpantenna {w 0.48 l 0.48}}
    diode-max    {pad {gds g size 60} dantenna {w 40 l 10} dpantenna {w 40 l 10}}
    diode-wide   {pad {gds g size 60} dantenna {w 40 l 0.48} dpantenna {w 40 l 0.48}}
    diode-long   {pad {gds g size 60} dantenna {w 0.48 l 10} dpantenna {w 0.48 l 10}}
    gap-min      {pad {gds g size 60} gap 0.3}
    gap-max      {pad {gds g size 60} gap 2}
    ring-width-min {pad {gds g size 60} ring_width 0.3}
    ring-width-max {pad {gds g size 60} ring_width 2}
    exit-narrow  {pad {gds g size 60 exit_width 8}}
    exit-short   {pad {gds g size 60 exit_length 8}}
    exit-min     {pad {gds g size 34.2 exit_width 8 exit_length 8}}
    pad-bottom   {pad {gds g size 60 exit_side bottom shield metal1}}
}
foreach {name params} $padl_analog_accepted {
    test padl-analog-limit-$name "accepted: $params" {
        padl_refusal analog_pad $params
    } {no error}
}

# ANALOG PAD GEOMETRY
test padl-analog-sample-params {layout/analog_pad.tcl passes 40 um by 1.1 um diodes on the 60 um pad} {
    lassign [padl_sample analog_pad] kind params
    list $kind [dict get $params dantenna] [dict get $params dpantenna] [dict get $params pad size]
} {analog_pad {w 40 l 1.1} {w 40 l 1.1} 60}

test padl-analog-ports {exactly pad, vdd and vss} {
    lsort [dict keys [dict get [padl_plan [padl_sample analog_pad]] ports]]
} {pad vdd vss}

test padl-analog-rings {the ndiode in a p ring outside NWell, the pdiode in an n ring inside NWell} {
    set plan [padl_plan [padl_sample analog_pad]]
    set ndiode [lindex [padl_layer $plan ndiode] 0]
    set pdiode [lindex [padl_layer $plan pdiode] 0]
    set nwell [padl_layer $plan nwell]
    set touching 0
    foreach well $nwell {
        if {[padl_touch [padl_box $well] [padl_box $ndiode]]} {incr touching}
    }
    set ring_in_well 1
    foreach shape [padl_layer $plan nsd] {
        if {![padl_covered $nwell $shape]} {set ring_in_well 0}
    }
    list [llength [padl_layer $plan ndiode]] [llength [padl_layer $plan pdiode]] \
        [padl_enclosed [padl_layer $plan psd] $ndiode] $touching \
        [padl_enclosed [padl_layer $plan nsd] $pdiode] [padl_covered $nwell $pdiode] $ring_in_well
} {1 1 1 0 1 1 1}

test padl-analog-areas {each diode's area is w x l} {
    set plan [padl_plan [padl_sample analog_pad]]
    list [area [dict get $plan shapes] ndiode] [area [dict get $plan shapes] pdiode]
} {44000000 44000000}

# unequal sides in both orders
foreach {name dantenna dpantenna expected} {
    tall-first {w 2 l 5} {w 4 l 1.5} {{2000 5000} {4000 1500} 1 1}
    wide-first {w 4 l 1.5} {w 2 l 5} {{4000 1500} {2000 5000} 1 1}
} {
    test padl-analog-sides-$name "w across and l up: dantenna $dantenna, dpantenna $dpantenna" {
        set plan [padl_plan [padl_sample analog_pad] [list dantenna $dantenna dpantenna $dpantenna]]
        set result {}
        foreach layer {ndiode pdiode} {
            lassign [padl_box [lindex [padl_layer $plan $layer] 0]] x0 y0 x1 y1
            lappend result [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
        }
        lappend result [padl_enclosed [padl_layer $plan psd] [lindex [padl_layer $plan ndiode] 0]] \
            [padl_enclosed [padl_layer $plan nsd] [lindex [padl_layer $plan pdiode] 0]]
    } $expected
}

test padl-analog-below {both diodes below the pad, all Activ 11.2 um or more below its passivation opening (Pad.d1R)} {
    set plan [padl_plan [padl_sample analog_pad]]
    set footprint [padl_analog_footprint $plan 60]
    set result {}
    foreach layer {ndiode pdiode} {
        lappend result [padl_outside [lindex [padl_layer $plan $layer] 0] $footprint]
    }
    lappend result [padl_near_bottom $plan [padl_opening $footprint] \
                        {ndiode pdiode psd nsd ndic pdic psc nsc} 11200]
} {bottom bottom 0}

# The diodes are wider than the pad, so the footprint no longer spans the cell.
test padl-analog-footprint {the footprint about the centre lies in the cell, centred on the exit, and meets the exit's top} {
    set plan [padl_plan [padl_sample analog_pad]]
    lassign [padl_analog_footprint $plan 60] x0 y0 x1 y1
    set exit [lindex [padl_layer $plan m7] 0]
    list [llength [padl_layer $plan m7]] \
        [expr {$x0 >= 0 && $x1 <= [lindex [dict get $plan size] 0]}] \
        [expr {[lindex $exit 1] + [lindex $exit 3] == $x0 + $x1}] [expr {[lindex $exit 4] == $y0}] \
        [padl_outside [dict get $plan ports pad] [list $x0 $y0 $x1 $y1]]
} {1 1 1 1 bottom}

# EDGE POINTS
# The smallest pad on the smallest exit with the largest dantenna, the largest pad on the
# longest and widest exit with the longest dpantenna, the tallest diodes, gap and rings on the
# smallest exit, the smallest diodes with the largest gap and rings on the longest exit, and
# the two layout samples, each named by its script.
set padl_edges {
    smallest  {pad {gds g size 34.2 exit_length 8 exit_width 8} dantenna {w 40 l 10} dpantenna {w 40 l 0.48} gap 0.3 ring_width 0.3}
    largest   {pad {gds g size 150 exit_length 100 exit_width 30} dantenna {w 0.48 l 0.48} dpantenna {w 0.48 l 10} gap 2 ring_width 2}
    tallest   {pad {gds g size 34.2 exit_length 8 exit_width 8} dantenna {w 40 l 10} dpantenna {w 40 l 10} gap 2 ring_width 2}
    narrowest {pad {gds g size 150 exit_length 100} dantenna {w 0.48 l 0.48} dpantenna {w 0.48 l 0.48} gap 2 ring_width 2}
    sample    analog_pad
    second    prim_analog_pad_2
}

proc padl_edge_params {name} {
    set params [dict get $::padl_edges $name]
    if {[llength $params] == 1} {
        set params [lindex [padl_sample $params] 1]
    }
    return $params
}

proc padl_extent {shapes} {
    padl_boxes $shapes
    beltank::bbox $shapes
}

# 1 if a shape of the layer lies wholly inside the box
proc padl_inside {plan layer box} {
    lassign $box x0 y0 x1 y1
    foreach shape [padl_layer $plan $layer] {
        lassign [padl_box $shape] a b c d
        if {$a >= $x0 && $b >= $y0 && $c <= $x1 && $d <= $y1} {return 1}
    }
    return 0
}

# How a port sits on the ring of the given diffusion: whether it spans the ring's width right
# under its bottom edge, its height, whether Metal1, Metal2 and Metal3 each cover it, whether
# one Metal1 union covers it and the ring's bottom side, and whether a Via1 and a Via2 field
# lie on it.
proc padl_rail {plan port diffusion} {
    set rail [padl_box [dict get $plan ports $port]]
    lassign $rail x0 y0 x1 y1
    lassign [padl_extent [padl_layer $plan $diffusion]] r0 r1 r2 r3
    set side [lsearch -inline -index 2 -integer [padl_layer $plan $diffusion] $r1]
    set result [list [expr {$x0 == $r0 && $x1 == $r2 && $y1 == $r1}] [expr {$y1 - $y0}]]
    foreach layer {m1 m2 m3} {
        lappend result [padl_covered [padl_layer $plan $layer] [concat rail $rail]]
    }
    lappend result [padl_covered [padl_layer $plan m1] [list rail $x0 $y0 $x1 [expr {max($y1, [lindex $side 4])}]]]
    foreach layer {via1 via2} {
        lappend result [padl_inside $plan $layer $rail]
    }
    return $result
}

# The Metal1 over a diode, and the box that each via field over it should cover: 0.2 um inside
# the Metal1, or less where that leaves no room for a 0.2 um cut.
proc padl_diode_metal {plan layer} {
    lassign [padl_box [lindex [padl_layer $plan $layer] 0]] x0 y0 x1 y1
    foreach shape [padl_layer $plan m1] {
        lassign [padl_box $shape] a b c d
        if {$a <= $x0 && $b <= $y0 && $c >= $x1 && $d >= $y1} {
            set dx [expr {min(200, ($c - $a - 200) / 2)}]
            set dy [expr {min(200, ($d - $b - 200) / 2)}]
            return [list [list $a $b $c $d] \
                         [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c - $dx}] [expr {$d - $dy}]]]
        }
    }
    error "no Metal1 over the $layer"
}

set padl_activ {ndiode pdiode psd nsd ndic pdic psc nsc}

foreach name [dict keys $padl_edges] {
    test padl-analog-edge-$name-activ "$name: all Activ 11.2 um or more below the passivation opening (Pad.d1R)" {
        set params [padl_edge_params $name]
        set plan [beltank::analog_pad_plan $params]
        set opening [padl_opening [padl_analog_footprint $plan [dict get $params pad size]]]
        padl_near_bottom $plan $opening $padl_activ 11200
    } 0

    test padl-analog-edge-$name-corners "$name: no Metal1 shape has its corners swapped" {
        padl_swapped [beltank::analog_pad_plan [padl_edge_params $name]] m1
    } 0

    test padl-analog-edge-$name-space "$name: each diode's Metal1 keeps 0.18 um, or 0.6 um where wider than 10 um, to other Metal1" {
        set short {}
        foreach item [padl_diode_spaces [beltank::analog_pad_plan [padl_edge_params $name]]] {
            lassign $item layer nearest need
            if {$nearest < $need} {lappend short $item}
        }
        set short
    } {}

    test padl-analog-edge-$name-ports "$name: pad on TopMetal2, vss and vdd on Metal3 and apart" {
        set ports [dict get [beltank::analog_pad_plan [padl_edge_params $name]] ports]
        list [lsort [dict keys $ports]] [lmap port {pad vss vdd} {lindex [dict get $ports $port] 0}] \
            [padl_touch [padl_box [dict get $ports vss]] [padl_box [dict get $ports vdd]]]
    } {{pad vdd vss} {m7 m3 m3} 0}

    test padl-analog-edge-$name-rails "$name: vss on a 3 um rail under the p ring, vdd under the n ring, each of Metal1 to Metal3 with Via1 and Via2 fields and its Metal1 running into the ring" {
        set plan [beltank::analog_pad_plan [padl_edge_params $name]]
        list [padl_rail $plan vss psd] [padl_rail $plan vdd nsd]
    } [lrepeat 2 {1 3000 1 1 1 1 1 1}]

    test padl-analog-edge-$name-stack "$name: each diode's Metal1 under Metal2, Metal3 and Metal4, and under Via1, Via2 and Via3 fields 0.2 um inside it" {
        set plan [beltank::analog_pad_plan [padl_edge_params $name]]
        lmap diode {ndiode pdiode} {
            lassign [padl_diode_metal $plan $diode] metal field
            concat [lmap layer {m2 m3 m4} {padl_covered [padl_layer $plan $layer] [concat metal $metal]}] \
                [lmap layer {via1 via2 via3} {padl_covered [padl_layer $plan $layer] [concat field $field]}]
        }
    } [lrepeat 2 {1 1 1 1 1 1}]

    test padl-analog-edge-$name-slits "$name: Metal4 and Metal5 together under 30 um tall, beyond which the kit asks for slits (Slt.c)" {
        set plan [beltank::analog_pad_plan [padl_edge_params $name]]
        lassign [padl_extent [concat [padl_layer $plan m4] [padl_layer $plan m5]]] x0 y0 x1 y1
        expr {$y1 - $y0 < 30000 ? "under" : "[expr {$y1 - $y0}] nm tall"}
    } under

    test padl-analog-edge-$name-grid "$name: every shape and label on the 5 nm grid" {
        padl_off_grid [beltank::analog_pad_plan [padl_edge_params $name]]
    } 0
}

# The plate's Metal5 runs from the stack down to the top of the lower diode's Metal1, and
# Metal4 alone runs on over the diodes below that.
test padl-analog-metal5 "Metal5 ends at the lower diode top at every edge point" {
    lmap name [dict keys $padl_edges] {
        set plan [beltank::analog_pad_plan [padl_edge_params $name]]
        set tops [lmap diode {ndiode pdiode} {lindex [padl_diode_metal $plan $diode] 0 3}]
        expr {[tcl::mathfunc::min {*}[lmap shape [padl_layer $plan m5] {lindex [padl_box $shape] 1}]]
              - [tcl::mathfunc::min {*}$tops]}
    }
} [lrepeat [dict size $padl_edges] 0]

test padl-analog-ring-top {the rings' tops sit 4 um below the exit's end at the samples and every edge point} {
    lmap name [dict keys $padl_edges] {
        set plan [beltank::analog_pad_plan [padl_edge_params $name]]
        set top [tcl::mathfunc::max {*}[lmap shape [concat [padl_layer $plan psd] [padl_layer $plan nsd]] {
            lindex $shape 4
        }]]
        expr {[lindex [padl_layer $plan m7] 0 2] - $top}
    }
} [lrepeat [dict size $padl_edges] 4000]

# Metal1 over a diode is 0.1 um wider than the diode, so 9.9 um is the largest side that
# still takes the gap as given.
foreach {side gap expected} {
    9.91 0.3 {{ndiode 600 600} {pdiode 600 600}}
    9.9  0.3 {{ndiode 300 180} {pdiode 300 180}}
    9.91 1   {{ndiode 1000 600} {pdiode 1000 600}}
} {
    test padl-analog-wide-$side-$gap "$side um square diodes with a $gap um gap: the space to the ring and the space needed" {
        padl_diode_spaces [beltank::analog_pad_plan [list pad {gds g size 60} gap $gap \
            dantenna [list w $side l $side] dpantenna [list w $side l $side]]]
    } $expected
}

test padl-analog-wide-long {a 40 um by 9.9 um and a 9.9 um by 10 um diode are not wide on both sides and keep the given gap} {
    padl_diode_spaces [beltank::analog_pad_plan {pad {gds g size 60} gap 0.3 \
        dantenna {w 40 l 9.9} dpantenna {w 9.9 l 10}}]
} {{ndiode 300 180} {pdiode 300 180}}

# GRID
test padl-grid-samples {every shape and label of the three pads is on the 5 nm grid} {
    lmap name {prim_rf_pad prim_rf_pad_2 analog_pad} {padl_off_grid [padl_plan [padl_sample $name]]}
} {0 0 0}

test padl-grid-arrays {every shape and label of the varactor_array samples is on the 5 nm grid} {
    lmap name {prim_varactor_array prim_varactor_array_2 prim_varactor_array_3} {
        padl_off_grid [lindex [padl_any_sample $name] 2]
    }
} {0 0 0}

# Sizes whose halves would leave the 5 nm grid are refused.
test padl-grid-odd-size {a 60.005 um pad is refused} {
    lrange [lindex [padl_refusal rf_pad {gds g size 60.005 exit_side top}] 0] 0 3
} {BELTANK PARAM rf_pad size}

test padl-grid-odd-exit {a 10.005 um exit on a 60 um pad is refused} {
    lrange [lindex [padl_refusal rf_pad {gds g size 60 exit_width 10.005}] 0] 0 3
} {BELTANK PARAM rf_pad exit_width}

test padl-grid-odd-diode {a 0.485 um wide dantenna is refused} {
    catch {beltank::analog_pad_plan {pad {gds g size 60} dantenna {w 0.485 l 3}}} message options
    lrange [dict get $options -errorcode] 0 3
} {BELTANK PARAM analog_pad dantenna}

# CHECKS OF THE CHECKS
test padl-check-box {a short or empty box and a text coordinate fail} {
    list [catch {padl_box {m1 0 0 5}}] [catch {padl_box {m1 0 0 0 5}}] [catch {padl_box {m1 0 0 5 x}}] \
        [catch {padl_boxes {}}]
} {1 1 1 1}

test padl-check-beyond {a box past two edges gives both reaches, a box inside none} {
    list [padl_beyond {m1 -5 -10 50 50} {0 0 100 100}] [padl_beyond {m1 0 0 100 100} {0 0 100 100}] \
        [padl_beyond {m1 90 20 101 30} {0 0 100 100}]
} {{bottom 10 left 5} {} {right 1}}

test padl-check-crossing {only the shape past the edge is listed, a plan without Metal1 fails} {
    set plan {shapes {{m1 10 10 20 20} {m1 10 90 20 101} {m7 -50 0 0 10}}}
    list [padl_crossing $plan {0 0 100 100}] \
        [catch {padl_crossing {shapes {{m7 0 0 5 5}}} {0 0 100 100}}]
} {{{top 1}} 1}

test padl-check-outside {touching counts as outside, a box across the edge is not outside} {
    list [padl_outside {m1 0 -20 10 0} {0 0 100 100}] [padl_outside {m1 0 -20 10 1} {0 0 100 100}] \
        [padl_outside {m1 100 100 110 110} {0 0 100 100}] [catch {padl_outside {m1 0 0 5 5} {0 0 100}}]
} {bottom {} {top right} 1}

test padl-check-comb-bars {a second bar across the strips is counted, and it closes loops} {
    set plan [beltank::rf_pad_plan {gds g size 34.2}]
    lassign [dict get $plan pad] x0 y0 x1 y1
    dict lappend plan shapes \
        [list m1 [expr {$x0 + 1000}] [expr {$y0 + 1000}] [expr {$x1 - 1000}] [expr {$y0 + 2000}]]
    list {*}[padl_comb $plan [dict get $plan pad] vertical] \
        [expr {[padl_holes [padl_layer $plan m1]] > 0}]
} {16 2 0 2 1}

foreach {name position} {first 0 last end} {
    test padl-check-comb-touch-$name "a strip widened to its neighbour is found, at the $name strip" {
        set plan [beltank::rf_pad_plan {gds g size 34.2}]
        set shapes [dict get $plan shapes]
        set strips [lsearch -all -exact -index 0 $shapes m1]
        set strips [lrange $strips 0 end-2]
        set index [lindex $strips $position]
        set shape [lindex $shapes $index]
        if {$name eq "first"} {
            lset shape 3 [expr {[lindex $shape 3] + 500}]
        } else {
            lset shape 1 [expr {[lindex $shape 1] - 500}]
        }
        dict set plan shapes [lreplace $shapes $index $index $shape]
        lrange [padl_comb $plan [dict get $plan pad] vertical] 2 3
    } {1 1}
}

test padl-check-comb-missing {a plan without Metal1 in the pad fails} {
    set plan [beltank::rf_pad_plan {gds g size 34.2 shield none}]
    catch {padl_comb $plan [dict get $plan pad] vertical}
} 1

test padl-check-holes {a closed ring has one hole, an open ring or a corner contact none} {
    set closed {{m1 0 0 10 2} {m1 0 8 10 10} {m1 0 2 2 8} {m1 8 2 10 8}}
    set open {{m1 0 0 10 2} {m1 0 8 10 10} {m1 0 2 2 8}}
    set corner {{m1 0 0 10 2} {m1 0 8 10 10} {m1 0 2 2 8} {m1 10 2 12 8}}
    set two {{m1 0 0 20 2} {m1 0 8 20 10} {m1 0 2 2 8} {m1 9 2 11 8} {m1 18 2 20 8}}
    list [padl_holes $closed] [padl_holes $open] [padl_holes $corner] [padl_holes $two] \
        [catch {padl_holes {}}]
} {1 0 0 2 1}

test padl-check-enclosed {a box in a closed, open or corner-joined ring, across it and outside it} {
    set closed {{psd 0 0 10 2} {psd 0 8 10 10} {psd 0 2 2 8} {psd 8 2 10 8}}
    set open {{psd 0 0 10 2} {psd 0 8 10 10} {psd 0 2 2 8}}
    set corner {{psd 0 0 10 2} {psd 0 8 10 10} {psd 0 2 2 8} {psd 10 2 12 8}}
    list [padl_enclosed $closed {ndiode 3 3 7 7}] [padl_enclosed $open {ndiode 3 3 7 7}] \
        [padl_enclosed $corner {ndiode 3 3 7 7}] \
        [padl_enclosed $closed {ndiode 1 3 7 7}] [padl_enclosed $closed {ndiode 20 3 27 7}] \
        [catch {padl_enclosed {} {ndiode 3 3 7 7}}] [catch {padl_enclosed $closed {ndiode 3 3 7}}]
} {1 0 0 0 0 1 1}

test padl-check-covered {a box under two abutting wells, past their edge, and with no well} {
    set wells {{nwell 0 0 10 10} {nwell 10 0 20 10}}
    list [padl_covered $wells {pdiode 5 2 15 8}] [padl_covered $wells {pdiode 15 2 21 8}] \
        [padl_covered {{nwell 0 0 10 10} {nwell 11 0 20 10}} {pdiode 5 2 15 8}] \
        [catch {padl_covered {} {pdiode 5 2 15 8}}]
} {1 0 0 1}

test padl-check-near-bottom {a shape 11.2 um below passes, 11.195 um below is near, none fails} {
    set footprint {0 100000 60000 160000}
    list [padl_near_bottom {shapes {{psd 0 0 10 88800}}} $footprint {psd} 11200] \
        [padl_near_bottom {shapes {{psd 0 0 10 88800} {psd 0 0 10 88805}}} $footprint {psd} 11200] \
        [catch {padl_near_bottom {shapes {{m1 0 0 10 10}}} $footprint {psd nsd} 11200}]
} {0 1 1}

test padl-check-grid {one off-grid corner is counted, an empty plan fails} {
    list [padl_off_grid {shapes {{m1 0 0 5 5} {m1 0 0 7 5}} labels {{a m1 0 0 5 5}}}] \
        [padl_off_grid {shapes {{m1 0 0 5 5}} labels {{a m1 0 0 5 6}}}] \
        [catch {padl_off_grid {shapes {} labels {}}}]
} {1 1 1}

test padl-check-opening {the opening is 2.1 um inside, a footprint of 4.2 um or less or a garbled one fails} {
    list [padl_opening {0 0 34200 34200}] [padl_opening {0 0 4205 4205}] \
        [catch {padl_opening {0 0 4200 4200}}] [catch {padl_opening {0 0 34200}}]
} {{2100 2100 32100 32100} {2100 2100 2105 2105} 1 1}

test padl-check-swapped {meeting or swapped corners are counted, no Metal1 or a text coordinate fails} {
    list [padl_swapped {shapes {{m1 0 0 5 5} {m1 0 0 1 1}}} m1] \
        [padl_swapped {shapes {{m1 0 0 5 5} {m1 5 0 5 5} {m1 0 6 5 5}}} m1] \
        [catch {padl_swapped {shapes {{m2 0 0 5 5}}} m1}] [catch {padl_swapped {shapes {{m1 0 0 5 x}}} m1}]
} {0 2 1 1}

# A 1 um diode under its Metal1 from -50 to 1050, and one more Metal1 box.
proc padl_diode_plan {other} {
    dict create shapes [list {ndiode 0 0 1000 1000} {m1 -50 -50 1050 1050} [concat m1 $other]]
}

test padl-check-diode-spaces {0.18 um across an edge or a corner is found as it is, touching Metal1 is passed over} {
    lmap other {
        {1230 0 2000 1000} {1225 0 2000 1000} {1180 1180 2000 2000} {1170 1180 2000 2000} {1050 0 2000 1000}
    } {
        lindex [padl_diode_spaces [padl_diode_plan $other]] 0 1
    }
} {180 175 183 176 {}}

test padl-check-diode-wide {Metal1 of exactly 10 um needs 0.18 um, 10.01 um needs 0.6 um} {
    lmap x1 {9900 9910} {
        set plan [dict create shapes [list [list pdiode 0 0 $x1 $x1] \
            [list m1 -50 -50 [expr {$x1 + 50}] [expr {$x1 + 50}]] {m1 20000 0 21000 1000}]]
        lrange [lindex [padl_diode_spaces $plan] 0] 2 2
    }
} {180 600}

test padl-check-diode-missing {a plan without a diode, or a diode without Metal1 over it, fails} {
    list [catch {padl_diode_spaces {shapes {{m1 0 0 5 5}}}}] \
        [catch {padl_diode_spaces {shapes {{ndiode 0 0 1000 1000} {m1 0 0 995 1000}}}}] \
        [catch {padl_diode_spaces {shapes {}}}]
} {1 1 1}

test padl-check-via-strays {a via flush with both metals or under abutting metal passes, 5 nm past or over a gap does not} {
    list [padl_via_strays {{via1 0 0 200 200} {m1 0 0 200 200} {m2 -100 -100 300 300}}] \
        [padl_via_strays {{via1 0 0 200 200} {m1 0 0 195 200} {m2 -100 -100 300 300}}] \
        [padl_via_strays {{via1 0 0 200 200} {m1 0 0 100 200} {m1 100 0 200 200} {m2 0 0 200 200}}] \
        [padl_via_strays {{via1 0 0 200 200} {m1 0 0 95 200} {m1 100 0 200 200} {m2 0 0 200 200}}] \
        [padl_via_strays {{via6 0 0 200 200} {m6 0 0 200 200} {m5 0 0 200 200}}] \
        [catch {padl_via_strays {}}] [catch {padl_via_strays {{via2 0 0 0 200} {m2 0 0 5 5}}}]
} {{1 0} {1 1} {1 0} {1 1} {1 1} 1 1}

test padl-check-pcells {the pad's TopMetal2 and both rppd pads are added, an unknown resistor, kind or an empty plan fails} {
    set pad [dict create shapes {{m1 0 0 5 5}} pad {0 0 60000 60000}]
    set array [dict create shapes {{m2 0 0 5 5}} resistors {{r 1000 2000}}]
    list [lrange [padl_with_pcells rf_pad {} $pad] 1 end] \
        [lrange [padl_with_pcells varactor_array {resistors {r {w 0.5 l 1.5}}} $array] 1 end] \
        [catch {padl_with_pcells varactor_array {resistors {q {w 0.5 l 1.5}}} $array}] \
        [catch {padl_with_pcells xpair {} $pad}] \
        [catch {padl_via_strays [padl_with_pcells varactor_array {resistors {}} {shapes {} resistors {}}]}]
} {{{m7 0 0 60000 60000}} {{m1 1020 1570 1480 1870} {m1 1020 3630 1480 3930}} 1 1 1}

test padl-check-sample {a layout script that is missing or draws no pad fails} {
    list [catch {padl_sample prim_none}] [catch {padl_sample prim_xpair_n}]
} {1 1}

# PAD TABLE
# The table gains rows as samples are added, so only the two pads of the first samples are pinned.
test padl-table-good {the project's table reads pad60 and pad80, each with its size alone} {
    set table [beltank::pad_table [file join $root layout pads.txt]]
    list [dict get $table pad60] [dict get $table pad80] \
        [lsort -unique [lmap {name entry} $table {dict keys $entry}]]
} {{size 60} {size 80} size}

test padl-table-limits {34.2 and 150 um pads are read} {
    beltank::pad_table [file join $root tests cases pads_limits.txt]
} {pad34 {size 34.2} pad150 {size 150}}

test padl-table-missing {a missing table fails} {
    set path [file join $root tests cases pads_none.txt]
    catch {beltank::pad_table $path} message
    expr {$message eq "pad table: cannot read $path" ? "fails" : $message}
} fails

# The opening and rim cases keep the old third column, which the table no longer takes.
foreach {name expected} {
    short     {line 3 needs name size, got 'pad80'}
    garbled   {line 1 needs name size, got 'pad60 \{60'}
    bad_name  {line 1 has a bad or repeated name 'Pad60'}
    repeated  {line 2 has a bad or repeated name 'pad60'}
    small     {line 1: size = '34.195' must lie from 34.2 to 150 um}
    large     {line 1: size = '150.005' must lie from 34.2 to 150 um}
    text      {line 1: size = 'wide' must lie from 34.2 to 150 um}
    nan       {line 1: size = 'nan' must lie from 34.2 to 150 um}
    hex       {line 1: size = '0x3C' must lie from 34.2 to 150 um}
    opening   {line 1 needs name size, got 'pad60 60 2.095'}
    rim       {line 1 needs name size, got 'pad34 34.2 14'}
    rim_exact {line 1 needs name size, got 'pad100 100.1 49'}
    empty     {holds no pad}
} {
    test padl-table-[string map {_ -} $name] "tests/cases/pads_$name.txt fails" {
        set path [file join $root tests cases pads_$name.txt]
        if {[catch {beltank::pad_table $path} message]} {
            set message [regsub {^pad table: \S+ } $message {}]
            expr {[string match $expected $message] ? "fails" : $message}
        } else {
            set message "read as $message"
        }
    } fails
}

# VIAS
proc padl_via_samples {} {
    set names {}
    foreach pattern {prim_varactor_array*.tcl prim_rf_pad*.tcl analog_pad.tcl prim_analog_pad*.tcl} {
        foreach path [lsort [glob -nocomplain -directory [file join $::root layout] $pattern]] {
            lappend names [file rootname [file tail $path]]
        }
    }
    return $names
}

# The bare pads have no via, every other cell has some.
foreach name [padl_via_samples] {
    test padl-via-$name "layout/$name.tcl: every via lies inside the metal below it and the metal above it" {
        lassign [padl_any_sample $name] kind params plan
        lassign [padl_via_strays [padl_with_pcells $kind $params $plan]] vias strays
        list [expr {$kind eq "rf_pad" ? $vias == 0 : $vias > 0}] $strays
    } {1 0}
}

foreach name [dict keys $padl_edges] {
    test padl-via-analog-$name "analog_pad, $name: every via lies inside the metal below it and the metal above it" {
        set params [padl_edge_params $name]
        set plan [beltank::analog_pad_plan $params]
        set counts [padl_via_strays [padl_with_pcells analog_pad $params $plan]]
        list [expr {[lindex $counts 0] > 0}] [lindex $counts 1]
    } {1 0}
}

foreach finger {10 2.5 1.02} {
    test padl-via-array-$finger "varactor_array, finger $finger on a 0.5 um by 0.5 um rppd: every via lies inside the metal below it and the metal above it" {
        set params [list resistors $varray_short finger $finger l 0.5 segments {{2 5 r}}]
        set plan [varray_plan $params]
        set counts [padl_via_strays [padl_with_pcells varactor_array $params $plan]]
        list [expr {[lindex $counts 0] > 0}] [lindex $counts 1]
    } {1 0}
}

test padl-check-via-tab {each bus tab's TopVia2 field moved 1 um away from the centre line leaves its metal} {
    lassign [padl_any_sample prim_varactor_array] kind params plan
    set centre [varray_width $plan]
    set moved 0
    set shapes {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "via6"} {
            set step [expr {$x0 + $x1 < $centre ? -1000 : 1000}]
            set shape [list via6 [expr {$x0 + $step}] $y0 [expr {$x1 + $step}] $y1]
            incr moved
        }
        lappend shapes $shape
    }
    dict set plan shapes $shapes
    list $moved [lindex [padl_via_strays [padl_with_pcells $kind $params $plan]] 1]
} {8 8}

# DOCUMENTED AREAS
# Cells of the two sample tables that layout/CELL.tcl draws with varactor_array, rf_pad or
# analog_pad, each with its document, primitive and documented area.
proc padl_doc_cells {} {
    set cells {}
    foreach name {primitives.md analog_pad.md} {
        foreach row [varray_doc_table [varray_doc_text $name] "## Sample cells"] {
            set cell [lindex $row 0]
            set path [file join $::root layout $cell.tcl]
            if {[catch {open $path} channel]} {
                error "doc/$name lists $cell, which no layout script draws"
            }
            set script [read $channel]
            close $channel
            if {[regexp {beltank::(varactor_array|rf_pad|analog_pad)\s} $script - kind]} {
                lappend cells [list $name $cell $kind [varray_doc_area [lindex $row end]]]
            }
        }
    }
    return $cells
}

# The documented areas are signoff's, from the GDS, where Magic writes the implant 0.03 um
# around every p+ and n+ diffusion. A ring at the cell's edge therefore reaches 0.03 um past
# the plan's own size.
proc padl_gds_extent {plan} {
    lassign [dict get $plan size] width height
    set boxes [list [list 0 0 $width $height]]
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] ni {psd nsd ndiode pdiode}} continue
        lassign [padl_box $shape] x0 y0 x1 y1
        lappend boxes [list [expr {$x0 - 30}] [expr {$y0 - 30}] [expr {$x1 + 30}] [expr {$y1 + 30}]]
    }
    lassign [beltank::bbox [lmap box $boxes {concat extent $box}]] x0 y0 x1 y1
    list [expr {$x1 - $x0}] [expr {$y1 - $y0}]
}

proc padl_doc_area {cell figure} {
    lassign [padl_gds_extent [lindex [padl_any_sample $cell] 2]] width height
    if {[varray_area_matches $figure $width $height]} {
        return matches
    }
    format "%s um2 documented, %.3f um2 in the plan" $figure [expr {double($width) * $height / 1e6}]
}

test padl-check-extent {a p+ ring on the edge adds 0.03 um there, one inside adds nothing} {
    set edge [dict create size {10000 5000} shapes {{psd 0 0 500 5000} {m1 0 0 10000 5000}}]
    set inside [dict create size {10000 5000} shapes {{psd 1000 1000 1500 4000}}]
    list [padl_gds_extent $edge] [padl_gds_extent $inside]
} {{10030 5060} {10000 5000}}

test padl-check-extent-garbled {a garbled diffusion shape fails} -body {
    padl_gds_extent [dict create size {10000 5000} shapes {{psd 0 0 x 5000}}]
} -returnCodes error -match glob -result {garbled shape*}

test padl-doc-cells {both sample tables list cells of each pad primitive, and primitives.md of varactor_array} {
    set kinds [dict create]
    foreach item [padl_doc_cells] {
        lassign $item name cell kind
        dict lappend kinds $name $kind
    }
    dict map {name list} $kinds {lsort -unique $list}
} {primitives.md {analog_pad rf_pad varactor_array} analog_pad.md {analog_pad rf_pad}}

if {[catch {padl_doc_cells} padl_doc_list]} {
    set padl_doc_list {}
}
foreach item $padl_doc_list {
    lassign $item name cell kind figure
    set title padl-doc-area-[file rootname $name]-$cell
    test $title "doc/$name gives the area of $cell as its plan, $figure um2" \
        [list padl_doc_area $cell $figure] matches
}
