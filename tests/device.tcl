# Sourced by tests/run.tcl, which holds miss and the tcltest set-up.

set device_switch {type p w 5 l 0.13 fingers 4 dummies 2}
set device_enable {type n w 2 l 0.13 fingers 2 dummies 1}
set device_largest {type p w 20 l 10 fingers 64 dummies 4 ring_width 2}

# Errorcode and message of a refused plan, or "no error".
proc device_refusal {params} {
    if {[catch {beltank::device_plan $params} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

proc device_layer {plan layer} {
    lsearch -all -inline -exact -index 0 [dict get $plan shapes] $layer
}

proc device_touch {a b} {
    lassign [lrange $a 1 4] x0 y0 x1 y1
    lassign [lrange $b 1 4] u0 v0 u1 v1
    expr {$x0 <= $u1 && $u0 <= $x1 && $y0 <= $v1 && $v0 <= $y1}
}

proc device_overlap {a b} {
    lassign [lrange $a 1 4] x0 y0 x1 y1
    lassign [lrange $b 1 4] u0 v0 u1 v1
    expr {$x0 < $u1 && $u0 < $x1 && $y0 < $v1 && $v0 < $y1}
}

# CONNECTIVITY
proc device_root {array_name i} {
    upvar 1 $array_name parent
    while {$parent($i) != $i} {set i $parent($i)}
    return $i
}

# Groups the conducting shapes of a plan into nets and names each by the labels on it.
# Diffusion of the row is left out, as its gates split it, so each contact column stands
# for its own region. Returns the name of every shape's net, "" where no label lies on it.
proc device_connect {plan} {
    set joins {
        pc {poly m1} ndc m1 pdc m1 psc {psd m1} nsc {nsd m1} via1 {m1 m2}
    }
    set conductors {poly m1 m2 psd nsd pc ndc pdc psc nsc via1}
    set shapes {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] in $conductors} {lappend shapes $shape}
    }
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {set parent($i) $i}
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $shapes $i]
        set la [lindex $a 0]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $shapes $j]
            set lb [lindex $b 0]
            if {$la eq $lb} {
                if {$la in {pc ndc pdc psc nsc via1} || ![device_touch $a $b]} continue
            } elseif {!(([dict exists $joins $la] && $lb in [dict get $joins $la]) ||
                        ([dict exists $joins $lb] && $la in [dict get $joins $lb]))} {
                continue
            } elseif {![device_overlap $a $b]} {
                continue
            }
            set parent([device_root parent $i]) [device_root parent $j]
        }
    }
    set names [dict create]
    foreach label [dict get $plan labels] {
        set box [lrange $label 1 end]
        for {set i 0} {$i < $count} {incr i} {
            set shape [lindex $shapes $i]
            if {[lindex $shape 0] eq [lindex $box 0] && [device_overlap $shape $box]} {
                dict lappend names [device_root parent $i] [lindex $label 0]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set root [device_root parent $i]
        set name ""
        if {[dict exists $names $root]} {
            set name [lsort -unique [dict get $names $root]]
        }
        lappend result [list [lindex $shapes $i] $name]
    }
    return $result
}

# Net of each gate finger and of each contact column, from left to right.
proc device_terminals {plan w_nm} {
    set gates {}
    set columns {}
    foreach item [device_connect $plan] {
        lassign $item shape name
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "poly" && $y1 - $y0 > $w_nm} {
            lappend gates [list $x0 $name]
        } elseif {$layer in {ndc pdc}} {
            lappend columns [list $x0 $name]
        }
    }
    list [lmap item [lsort -integer -index 0 $gates] {lindex $item 1}] \
         [lmap item [lsort -integer -index 0 $columns] {lindex $item 1}]
}

# The parameters that layout/NAME.tcl passes to device
proc device_sample {name} {
    lindex [layout_sample $name device] 1
}

# Model, nets and w, l and ng of each device in xschem/NAME.sch, in the order drawn.
proc device_schematic {name} {
    set channel [open [file join $::root xschem $name.sch]]
    set text [read $channel]
    close $channel
    set devices {}
    foreach {- symbol x y body} [regexp -all -inline \
            {C \{sg13g2_pr/(sg13_lv_[np]mos)\.sym\} (-?[0-9]+) (-?[0-9]+) 0 0 \{([^\}]*)\}} $text] {
        set entry [list model $symbol]
        foreach key {w l ng} {
            if {![regexp "\n$key=(\[0-9.\]+)u?\n" "\n$body\n" - value]} {
                error "xschem/$name.sch: a device has no $key"
            }
            dict set entry $key $value
        }
        # pins of the symbol, as the sample schematics place their labels
        set pins {}
        foreach {pin dx dy} {d 20 -30 g -20 0 s 20 30 b 20 0} {
            set pattern "C \\x7blab_pin\\.sym\\x7d [expr {$x + $dx}] [expr {$y + $dy}] \[^\n\]*lab=(\[a-z0-9_\]+)\\x7d"
            if {![regexp $pattern $text - net]} {
                error "xschem/$name.sch: no label on pin $pin at [expr {$x + $dx}] [expr {$y + $dy}]"
            }
            dict set pins $pin $net
        }
        # the PMOS symbol has its source at the top
        if {$symbol eq "sg13_lv_pmos"} {
            set pins [dict create d [dict get $pins s] g [dict get $pins g] s [dict get $pins d] b [dict get $pins b]]
        }
        lappend devices [dict merge $entry [list nets [dict values $pins]]]
    }
    return $devices
}

# What the schematic of a sample must hold: the device, then its dummies.
proc device_expected {params} {
    set type [dict get $params type]
    set w [dict get $params w]
    set fingers [dict get $params fingers]
    set dummies [dict get $params dummies]
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    list [dict create model $model w [format %g [expr {$w * $fingers}]] l [dict get $params l] \
              ng $fingers nets {d g s bulk}] \
         [dict create model $model w [format %g [expr {$w * 2 * $dummies}]] l [dict get $params l] \
              ng [expr {2 * $dummies}] nets {s s s bulk}]
}

# PARAMETER ERRORS
set device_cases {
    not-a-dict      parameters {type n w}
        {device: parameters must be a dict*}
    unknown-key     ratio      {type n w 2 l 0.13 fingers 2 ratio 3}
        {device: ratio is not a parameter (allowed: dummies, fingers, l, ring, ring_width, type, w)}
    missing-type    type       {w 2 l 0.13 fingers 2}
        {device: type is missing}
    missing-fingers fingers    {type n w 2 l 0.13}
        {device: fingers is missing}
    bad-type        type       {type x w 2 l 0.13 fingers 2}
        {device: type = 'x' must be one of n, p}
    w-kit           w          {type n w 0.145 l 0.13 fingers 2}
        {device: w = 0.145 um is below 0.15 um, the kit's minimum}
    w-row           w          {type p w 1.015 l 0.13 fingers 2}
        {device: w = 1.015 um is below 1.02 um, the width that the three Metal2 tracks*}
    w-high          w          {type n w 20.005 l 0.13 fingers 2}
        {device: w = 20.005 um is above 20 um}
    w-grid          w          {type n w 2.001 l 0.13 fingers 2}
        {device: w = 2.001 um is off the 0.005 um grid}
    w-text          w          {type n w wide l 0.13 fingers 2}
        {device: w = 'wide' is not a number}
    l-kit           l          {type p w 5 l 0.125 fingers 2}
        {device: l = 0.125 um is below 0.13 um, the kit's minimum}
    l-high          l          {type n w 2 l 10.005 fingers 2}
        {device: l = 10.005 um is above 10 um}
    l-grid          l          {type n w 2 l 0.1325 fingers 2}
        {device: l = 0.1325 um is off the 0.005 um grid}
    fingers-zero    fingers    {type n w 2 l 0.13 fingers 0}
        {device: fingers = 0 is below 2}
    fingers-odd     fingers    {type n w 2 l 0.13 fingers 3}
        {device: fingers = 3 must be even*}
    fingers-high    fingers    {type p w 2 l 0.13 fingers 66}
        {device: fingers = 66 is above 64}
    fingers-odd-max fingers    {type p w 2 l 0.13 fingers 63}
        {device: fingers = 63 must be even*}
    fingers-text    fingers    {type n w 2 l 0.13 fingers four}
        {device: fingers = 'four' is not a whole number}
    fingers-real    fingers    {type n w 2 l 0.13 fingers 2.0}
        {device: fingers = '2.0' is not a whole number}
    dummies-zero    dummies    {type n w 2 l 0.13 fingers 2 dummies 0}
        {device: dummies = 0 is below 1}
    dummies-high    dummies    {type p w 2 l 0.13 fingers 2 dummies 5}
        {device: dummies = 5 is above 4}
    ring-flag       ring       {type n w 2 l 0.13 fingers 2 ring 2}
        {device: ring = '2' must be 0 or 1}
    ring-off        ring       {type n w 2 l 0.13 fingers 2 ring 0}
        {device: ring = 0 leaves the device without a substrate or well tie*LU.a, LU.b*}
    ring-off-p      ring       {type p w 5 l 0.13 fingers 4 ring 0}
        {device: ring = 0 leaves the device without a substrate or well tie*}
    ring-narrow     ring_width {type n w 2 l 0.13 fingers 2 ring_width 0.295}
        {device: ring_width = 0.295 um is below 0.3 um*}
    ring-broad      ring_width {type p w 2 l 0.13 fingers 2 ring_width 2.005}
        {device: ring_width = 2.005 um is above 2.000 um}
}
foreach {name key params pattern} $device_cases {
    test device-param-$name "refused with the key $key: $params" {
        set result [device_refusal $params]
        lassign $result code message
        expr {$code eq [list BELTANK PARAM device $key] && [string match $pattern $message]
              ? "refused" : $result}
    } refused
}

# just inside each limit
set device_accepted {
    w-row        {type p w 1.02 l 0.13 fingers 2}
    w-high       {type n w 20 l 0.13 fingers 2}
    l-kit        {type n w 2 l 0.13 fingers 2}
    l-high       {type p w 2 l 10 fingers 2}
    fingers-min  {type n w 2 l 0.13 fingers 2}
    fingers-max  {type p w 2 l 0.13 fingers 64}
    dummies-min  {type n w 2 l 0.13 fingers 2 dummies 1}
    dummies-max  {type p w 2 l 0.13 fingers 2 dummies 4}
    ring-on      {type n w 2 l 0.13 fingers 2 ring 1}
    ring-narrow  {type n w 2 l 0.13 fingers 2 ring_width 0.3}
    ring-broad   {type p w 2 l 0.13 fingers 2 ring_width 2}
    largest      {type p w 20 l 10 fingers 64 dummies 4 ring_width 2}
}
foreach {name params} $device_accepted {
    test device-limit-$name "accepted: $params" {
        device_refusal $params
    } {no error}
}

test device-defaults {two dummies at each end and a 0.5 um ring unless given} {
    set plan [beltank::device_plan {type n w 2 l 0.13 fingers 2}]
    lassign [dict get $plan ring_box] x0
    list [dict get $plan fingers] $x0
} {{dummy dummy D D dummy dummy} 500}

# REFUSED BEFORE DRAWING
test device-draw-refused {the drawing proc refuses a bad parameter before it needs Magic} {
    catch {beltank::device prim_bad {type n w 2 l 0.13 fingers 5}} message options
    list [dict get $options -errorcode] $message
} {{BELTANK PARAM device fingers} {device: fingers = 5 must be even, the fingers go in pairs around a drain}}

test device-draw-needs-magic {good parameters reach the drawing, which needs Magic} {
    catch {beltank::device prim_good $device_enable} message
    set message
} {beltank: drawing needs Magic}

# FINGERS
test device-fingers-enable {two fingers make one unit between single dummies} {
    dict get [beltank::device_plan $device_enable] fingers
} {dummy D D dummy}

test device-fingers-largest {64 fingers between four dummies at each end} {
    set fingers [dict get [beltank::device_plan $device_largest] fingers]
    list [count D $fingers] [count dummy $fingers] [lrange $fingers 0 3] [lrange $fingers end-3 end] \
        [llength [lsearch -all -exact [lrange $fingers 4 end-4] dummy]]
} {64 8 {dummy dummy dummy dummy} {dummy dummy dummy dummy} 0}

# NETS
test device-nets-switch {gates on g, drains on d between sources, dummies wholly on s} {
    device_terminals [beltank::device_plan $device_switch] 5000
} {{s s g g g g s s} {s s s d s d s s s}}

test device-nets-enable {one unit: a drain between two sources} {
    device_terminals [beltank::device_plan $device_enable] 2000
} {{s g g s} {s s d s s}}

test device-nets-long {l 10 um and four dummies keep the same nets} {
    device_terminals [beltank::device_plan {type n w 1.02 l 10 fingers 4 dummies 4}] 1020
} {{s s s s g g g g s s s s} {s s s s s d s d s s s s s}}

test device-nets-apart {each port is its own net, and no conducting shape floats} {
    set seen {}
    set floating 0
    foreach item [device_connect [beltank::device_plan $device_switch]] {
        lassign $item shape name
        if {$name eq ""} {incr floating} else {lappend seen $name}
    }
    list [lsort -unique $seen] $floating
} {{bulk d g s} 0}

# PORTS
test device-ports-layers {d, g and s on Metal2, bulk on the ring's Metal1} {
    set ports [dict get [beltank::device_plan $device_switch] ports]
    lmap name {d g s bulk} {lindex [dict get $ports $name] 0}
} {m2 m2 m2 m1}

test device-ports-order {g on the top track, s in the middle, d at the bottom} {
    set ports [dict get [beltank::device_plan $device_enable] ports]
    lassign [dict get $ports g] - - g0
    lassign [dict get $ports s] - - s0 - s1
    lassign [dict get $ports d] - - d0 - d1
    list [expr {$g0 > $s1}] [expr {$s0 > $d1}]
} {1 1}

test device-ports-on-tracks {each Metal2 label lies on a track as wide as tracks gives} {
    set plan [beltank::device_plan $device_switch]
    set width [beltank::tracks 5000]
    set on 0
    foreach name {d g s} {
        set label [concat $name [dict get $plan ports $name]]
        foreach track [device_layer $plan m2] {
            lassign $track - x0 y0 x1 y1
            if {$y1 - $y0 == $width && [device_overlap $track [lrange $label 1 end]]} {
                incr on
                break
            }
        }
    }
    set on
} 3

test device-ports-inside {every port lies inside the cell, bulk on the ring} {
    set plan [beltank::device_plan $device_largest]
    lassign [dict get $plan size] width height
    set inside 1
    dict for {name rect} [dict get $plan ports] {
        lassign $rect layer x0 y0 x1 y1
        if {$x0 < 0 || $y0 < 0 || $x1 > $width || $y1 > $height} {set inside 0}
    }
    lassign [dict get $plan ports bulk] - x0 y0 x1 y1
    lassign [dict get $plan ring_box] r0 s0 r1 s1
    list $inside [expr {$y1 <= $s0 && $y0 >= $s0 - 2000 && $x0 > $r0 && $x1 < $r1}]
} {1 1}

# RING
foreach {type tap} {n psd p nsd} {
    test device-ring-closed-$type "a $type device has a closed ring of $tap around it" {
        set plan [beltank::device_plan [list type $type w 2 l 0.13 fingers 2 ring_width 0.8]]
        lassign [dict get $plan ring_box] r0 s0 r1 s1
        set sides [device_layer $plan $tap]
        set apart 1
        foreach a $sides {
            foreach b $sides {
                if {$a ne $b && [device_overlap $a $b]} {set apart 0}
            }
        }
        set outer [expr {($r1 - $r0 + 1600) * ($s1 - $s0 + 1600)}]
        set inner [expr {($r1 - $r0) * ($s1 - $s0)}]
        list [llength $sides] $apart [expr {[area [dict get $plan shapes] $tap] == $outer - $inner}] \
            [llength [device_layer $plan [expr {$tap eq "psd" ? "nsd" : "psd"}]]]
    } {4 1 1 0}
}

test device-ring-around {the row lies inside the ring box, 0.5 um clear of it} {
    set plan [beltank::device_plan $device_switch]
    lassign [dict get $plan ring_box] r0 s0 r1 s1
    set row {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        if {$layer in {nwell nsd nsc psd psc}} continue
        if {$layer eq "m1" && ($x1 <= $r0 || $x0 >= $r1 || $y1 <= $s0 || $y0 >= $s1)} continue
        lappend row $shape
    }
    lassign [beltank::bbox $row] x0 y0 x1 y1
    list [expr {$x0 - $r0}] [expr {$y0 - $s0}] [expr {$r1 - $x1}] [expr {$s1 - $y1}]
} {500 500 500 500}

test device-ring-well {a p device sits in one NWell that covers its row and its ring's taps} {
    set plan [beltank::device_plan $device_switch]
    set wells [device_layer $plan nwell]
    lassign [lindex $wells 0] - w0 v0 w1 v1
    lassign [beltank::bbox [concat [device_layer $plan nsd] [device_layer $plan pdiff]]] x0 y0 x1 y1
    list [llength $wells] [expr {$x0 - $w0}] [expr {$y0 - $v0}] [expr {$w1 - $x1}] [expr {$v1 - $y1}]
} {1 240 240 240 240}

test device-ring-n-no-well {an n device has no NWell} {
    llength [device_layer [beltank::device_plan $device_enable] nwell]
} 0

# SYMMETRY AND SIZE
foreach {name params} [list switch $device_switch enable $device_enable largest $device_largest] {
    test device-mirror-$name "every shape has its mirror image about the centre: $params" {
        set plan [beltank::device_plan $params]
        set width [lindex [dict get $plan size] 0]
        set present [dict create]
        foreach shape [dict get $plan shapes] {dict set present $shape 1}
        set lonely 0
        foreach shape [dict get $plan shapes] {
            lassign $shape layer x0 y0 x1 y1
            if {![dict exists $present [list $layer [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1]]} {
                incr lonely
            }
        }
        set lonely
    } 0
}

test device-summary {the enable switch's size and d port in um} {
    set summary [beltank::summary [beltank::device_plan $device_enable]]
    list [dict get $summary size] [dict get $summary ports d]
} {{4.340 4.695} {m2 1.005 1.180 1.205 1.685}}

# SAMPLE CELLS
foreach {cell params} [list prim_device_p $device_switch prim_device_n $device_enable] {
    test device-sample-$cell "layout/$cell.tcl draws $params" {
        device_sample $cell
    } $params

    test device-schematic-$cell "xschem/$cell.sch holds the device and its dummies on s" {
        set expected [device_expected [device_sample $cell]]
        set found [device_schematic $cell]
        set same [expr {[llength $found] == [llength $expected]}]
        foreach a $found b $expected {
            foreach key {model w l ng nets} {
                if {![dict exists $a $key] || ![dict exists $b $key] || [dict get $a $key] ne [dict get $b $key]} {
                    set same "$key: [dict get $a $key] against [dict get $b $key]"
                }
            }
        }
        set same
    } 1
}

# the Metal2 track that a layout script joins a riser to
test track-span-device {the d track of a device row, from its label to the row's far end} {
    beltank::track_span [beltank::device_plan {type p w 5 l 0.13 fingers 4 dummies 2}] d
} {1245 1420 5615 2925}

test track-span-none {a net without a track fails} -body {
    beltank::track_span [beltank::device_plan {type p w 5 l 0.13 fingers 4 dummies 2}] bulk
} -returnCodes error -match glob -result {*no Metal2 track 'bulk'*}
