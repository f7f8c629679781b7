# Sourced by tests/run.tcl, which holds miss and the tcltest set-up.

proc ladder_table {} {
    beltank::resistor_table [file join $::root layout resistors.txt]
}

# The word "table" as the resistors stands for the project's table.
proc ladder_params {params} {
    if {![catch {dict get $params resistors} resistors] && $resistors eq "table"} {
        dict set params resistors [ladder_table]
    }
    return $params
}

proc ladder_plan {params} {
    beltank::ladder_plan [ladder_params $params]
}

# Errorcode and message of a refused plan, or "no error".
proc ladder_refusal {params} {
    if {[catch {beltank::ladder_plan [ladder_params $params]} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

# The parameters that layout/NAME.tcl passes to ladder
proc ladder_sample {name} {
    lindex [layout_sample $name ladder] 1
}

# GEOMETRY HELPERS
proc ladder_layer {plan layer} {
    lsearch -all -inline -exact -index 0 [dict get $plan shapes] $layer
}

# the varactor array's geometry helpers (tests/varactor_array.tcl)
interp alias {} ladder_box {} varray_box
interp alias {} ladder_space {} varray_space
interp alias {} ladder_overlap {} varray_overlap

proc ladder_inside {inner outer} {
    lassign $inner x0 y0 x1 y1
    lassign $outer u0 v0 u1 v1
    expr {$x0 >= $u0 && $y0 >= $v0 && $x1 <= $u1 && $y1 <= $v1}
}

# Metal1 boxes joined by overlap or touch, one list of boxes a group.
proc ladder_groups {plan} {
    set boxes [lmap shape [ladder_layer $plan m1] {ladder_box $shape}]
    if {[llength $boxes] == 0} {
        error "no Metal1 in the plan"
    }
    set free [dict create]
    for {set i 0} {$i < [llength $boxes]} {incr i} {
        dict set free $i 1
    }
    set groups {}
    while {[dict size $free] > 0} {
        set queue [lindex [dict keys $free] 0]
        dict unset free $queue
        set members {}
        while {[llength $queue] > 0} {
            set queue [lassign $queue i]
            set box [lindex $boxes $i]
            lappend members $box
            foreach j [dict keys $free] {
                if {[ladder_space $box [lindex $boxes $j]] == 0} {
                    dict unset free $j
                    lappend queue $j
                }
            }
        }
        lappend groups $members
    }
    return $groups
}

# The nets of the groups that a box overlaps, joined by "+", or "none".
proc ladder_net_at {groups names box} {
    set found {}
    foreach group $groups name $names {
        foreach member $group {
            if {[ladder_overlap $member $box]} {
                lappend found $name
                break
            }
        }
    }
    if {$found eq ""} {
        return none
    }
    join $found +
}

# For each placed resistor from the left, the nets on its lower and upper PCell pads,
# each net named by the labels on its Metal1 group.
proc ladder_pad_nets {plan table} {
    set groups [ladder_groups $plan]
    set names {}
    foreach group $groups {
        set labels {}
        foreach label [dict get $plan labels] {
            foreach member $group {
                if {[ladder_overlap $member [ladder_box $label]]} {
                    lappend labels [lindex $label 0]
                    break
                }
            }
        }
        lappend names [expr {$labels eq "" ? "unlabelled" : [join $labels /]}]
    }
    set result {}
    foreach resistor [lsort -integer -index 1 [dict get $plan resistors]] {
        lassign $resistor name x y
        set w [expr {int(round([dict get $table $name w] * 1000))}]
        set l [expr {int(round([dict get $table $name l] * 1000))}]
        set pads [beltank::varactor::resistor_pads $w $l]
        set ends {}
        foreach end {low high} {
            lassign [dict get $pads $end] a b c d
            lappend ends [ladder_net_at $groups $names \
                              [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]]
        }
        lappend result $ends
    }
    return $result
}

# Outline of each placed rppd PCell.
proc ladder_outlines {plan table} {
    lmap resistor [dict get $plan resistors] {
        lassign $resistor name x y
        set w [expr {int(round([dict get $table $name w] * 1000))}]
        set l [expr {int(round([dict get $table $name l] * 1000))}]
        lassign [dict get [beltank::varactor::resistor_pads $w $l] outline] a b c d
        list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
    }
}

# Metal1 shapes that are not part of the ring, whose inner edge is ring_box.
proc ladder_wires {plan} {
    set inner [dict get $plan ring_box]
    lmap shape [ladder_layer $plan m1] {
        if {![ladder_overlap [ladder_box $shape] $inner]} continue
        set shape
    }
}

set ladder_vco {resistors table chain {rl0 rl1 rl2 rl3 rl4} nets {vss tap0 tap1 tap2 tap3 top}}
set ladder_edges {resistors {a {w 2 l 0.5} b {w 5 l 50}} chain {a b a b a b a b}
    nets {vss n1 n2 n3 n4 n5 n6 n7 top}}
set ladder_edge_table {a {w 2 l 0.5} b {w 5 l 50}}

# PARAMETER ERRORS
set ladder_cases {
    unknown-key     colour     {resistors table chain {rl0} nets {vss top} colour red}
        {ladder: colour is not a parameter*}
    not-a-dict      parameters {resistors}
        {ladder: parameters must be a dict*}
    missing-chain   chain      {resistors table nets {vss top}}
        {ladder: chain is missing}
    missing-nets    nets       {resistors table chain {rl0}}
        {ladder: nets is missing}
    missing-resistors resistors {chain {rl0} nets {vss top}}
        {ladder: resistors is missing}
    resistors-text  resistors  {resistors rl0 chain {rl0} nets {vss top}}
        {ladder: resistors must be a dict*}
    resistor-garbled resistors {resistors {a {w 2}} chain {a} nets {vss top}}
        {ladder: resistors entry 'a' must be a dict of w and l*}
    chain-none      chain      {resistors table chain {} nets {vss}}
        {ladder: chain must list 1 to 8 resistor names*}
    chain-nine      chain      {resistors table chain {rl0 rl0 rl0 rl0 rl0 rl0 rl0 rl0 rl0} nets {a b c d e f g h i j}}
        {ladder: chain must list 1 to 8 resistor names*}
    chain-garbled   chain      {resistors table chain "\{rl0" nets {vss top}}
        {ladder: chain must list 1 to 8 resistor names*}
    chain-unknown   chain      {resistors table chain {rl0 rl9} nets {vss a top}}
        {ladder: chain names 'rl9', which resistors does not hold}
    w-narrow        resistors  {resistors {a {w 1.995 l 2}} chain {a} nets {vss top}}
        {ladder: resistors w = 1.995 um is below 2 um, the width that carries 1.2 mA*, for a}
    w-narrow-table  resistors  {resistors table chain {rl0 rb_large} nets {vss a top}}
        {ladder: resistors w = 0.5 um is below 2 um*, for rb_large}
    w-kit           resistors  {resistors {a {w 0.495 l 2}} chain {a} nets {vss top}}
        {ladder: resistors w = 0.495 um is below 0.5 um, the kit's minimum, for a}
    w-wide          resistors  {resistors {a {w 5.005 l 2}} chain {a} nets {vss top}}
        {ladder: resistors w = 5.005 um is above 5.000 um, for a}
    w-grid          resistors  {resistors {a {w 2.001 l 2}} chain {a} nets {vss top}}
        {ladder: resistors w = 2.001 um is off the 0.005 um grid, for a}
    w-text          resistors  {resistors {a {w wide l 2}} chain {a} nets {vss top}}
        {ladder: resistors w = 'wide' is not a number, for a}
    l-kit           resistors  {resistors {a {w 2 l 0.495}} chain {a} nets {vss top}}
        {ladder: resistors l = 0.495 um is below 0.5 um, the kit's minimum, for a}
    l-long          resistors  {resistors {a {w 2 l 50.005}} chain {a} nets {vss top}}
        {ladder: resistors l = 50.005 um is above 50.000 um, for a}
    nets-short      nets       {resistors table chain {rl0 rl1} nets {vss top}}
        {ladder: nets must list 3 names, one a node from the bottom*}
    nets-long       nets       {resistors table chain {rl0 rl1} nets {vss a b top}}
        {ladder: nets must list 3 names, one a node from the bottom*}
    nets-garbled    nets       {resistors table chain {rl0} nets "\{vss top"}
        {ladder: nets must list 2 names*}
    nets-repeated   nets       {resistors table chain {rl0 rl1} nets {vss tap vss}}
        {ladder: nets names 'vss' twice, which would short the chain}
    nets-name       nets       {resistors table chain {rl0} nets {vss top-1}}
        {ladder: nets has 'top-1', which is not a plain net name}
    ring-width      ring_width {resistors table chain {rl0} nets {vss top} ring_width 0.295}
        {ladder: ring_width = 0.295 um is below 0.3 um*}
    ring-width-high ring_width {resistors table chain {rl0} nets {vss top} ring_width 2.005}
        {ladder: ring_width = 2.005 um is above 2.000 um}
}
foreach {name key params pattern} $ladder_cases {
    test ladder-param-$name "refused with the key $key: $params" {
        set result [ladder_refusal $params]
        lassign $result code message
        expr {$code eq [list BELTANK PARAM ladder $key] && [string match $pattern $message]
              ? "refused" : $result}
    } refused
}

# just inside each limit
set ladder_accepted {
    chain-one      {resistors table chain {rl0} nets {vss top}}
    chain-eight    {resistors table chain {rl0 rl1 rl2 rl3 rl4 rl0 rl1 rl2} nets {a b c d e f g h i}}
    w-min          {resistors {a {w 2 l 2}} chain {a} nets {vss top}}
    w-max          {resistors {a {w 5 l 2}} chain {a} nets {vss top}}
    l-min          {resistors {a {w 2 l 0.5}} chain {a} nets {vss top}}
    l-max          {resistors {a {w 2 l 50}} chain {a} nets {vss top}}
    ring-width     {resistors table chain {rl0} nets {vss top} ring_width 0.3}
    ring-width-max {resistors table chain {rl0} nets {vss top} ring_width 2}
    table-spare    {resistors table chain {rl_short} nets {vss top}}
}
foreach {name params} $ladder_accepted {
    test ladder-limit-$name "accepted: $params" {
        ladder_refusal $params
    } {no error}
}

test ladder-pcell-missing {a resistor without its PCell is refused before drawing} {
    set params [ladder_params {resistors table chain {rl0} nets {vss top}}]
    set status [catch {beltank::ladder cell_not_drawn $params [file join $::root build no_such_folder]} message options]
    list $status [dict get $options -errorcode] [string match "ladder: resistors 'rl0' has no PCell at *" $message]
} {1 {BELTANK PARAM ladder resistors} 1}

# THE VCO'S LADDER
test ladder-sample {layout/prim_ladder.tcl draws the bias cell's five 2 um resistors from the bottom} {
    set params [ladder_sample prim_ladder]
    set table [dict get $params resistors]
    list [dict get $params nets] \
        [lmap name [dict get $params chain] {list [dict get $table $name w] [dict get $table $name l]}]
} {{vss tap0 tap1 tap2 tap3 top} {{2 6.76} {2 1.11} {2 0.955} {2 0.965} {2 3.3}}}

test ladder-sample-2 {layout/prim_ladder_2.tcl holds the narrowest and widest, shortest and longest rppd} {
    set params [ladder_sample prim_ladder_2]
    set table [dict get $params resistors]
    set sizes [lmap name [dict get $params chain] {dict get $table $name}]
    list [tcl::mathfunc::min {*}[lmap size $sizes {dict get $size w}]] \
        [tcl::mathfunc::max {*}[lmap size $sizes {dict get $size w}]] \
        [tcl::mathfunc::min {*}[lmap size $sizes {dict get $size l}]] \
        [tcl::mathfunc::max {*}[lmap size $sizes {dict get $size l}]] \
        [dict get $params ring_width] [refusal [list beltank::ladder_plan $params]]
} {2 5 0.5 50 2 {no error}}

test ladder-ports {one port a node, each on Metal1 inside the cell} {
    set plan [ladder_plan $ladder_vco]
    lassign [dict get $plan size] width height
    set result {}
    dict for {name rect} [dict get $plan ports] {
        lassign $rect layer x0 y0 x1 y1
        lappend result $name $layer [expr {$x0 >= 0 && $y0 >= 0 && $x1 <= $width && $y1 <= $height}]
    }
    set result
} {vss m1 1 tap0 m1 1 tap1 m1 1 tap2 m1 1 tap3 m1 1 top m1 1}

test ladder-chain {each resistor's pads sit on the nodes below and above it, up and down in turn} {
    ladder_pad_nets [ladder_plan $ladder_vco] [ladder_table]
} {{vss tap0} {tap1 tap0} {tap1 tap2} {tap3 tap2} {tap3 top}}

test ladder-chain-even {with an even count the last node is at the lower end} {
    ladder_pad_nets [ladder_plan $ladder_edges] $ladder_edge_table
} {{vss n1} {n2 n1} {n2 n3} {n4 n3} {n4 n5} {n6 n5} {n6 n7} {top n7}}

test ladder-chain-one {a single resistor runs from the ring to its top} {
    ladder_pad_nets [ladder_plan {resistors table chain {rl_long} nets {vss top}}] [ladder_table]
} {{vss top}}

test ladder-resistors {the chain's resistors from the left, bodies on one line} {
    set plan [ladder_plan $ladder_vco]
    set placed [lsort -integer -index 1 [dict get $plan resistors]]
    list [lmap item $placed {lindex $item 0}] [llength [lsort -unique [lmap item $placed {lindex $item 2}]]]
} {{rl0 rl1 rl2 rl3 rl4} 1}

test ladder-outlines-apart {neighbouring PCell outlines stay 0.6 um apart} {
    set outlines [lsort -integer -index 0 [ladder_outlines [ladder_plan $ladder_edges] $ladder_edge_table]]
    set gaps {}
    foreach a [lrange $outlines 0 end-1] b [lrange $outlines 1 end] {
        lappend gaps [expr {[lindex $b 0] - [lindex $a 2]}]
    }
    tcl::mathfunc::min {*}$gaps
} 600

# RING
test ladder-ring-closed {four p+ sides under Metal1 tile the ring around the box} {
    set plan [ladder_plan $ladder_vco]
    lassign [dict get $plan ring_box] x0 y0 x1 y1
    set sides [ladder_layer $plan psd]
    set outer [list [expr {$x0 - 500}] [expr {$y0 - 500}] [expr {$x1 + 500}] [expr {$y1 + 500}]]
    set inside 1
    foreach side $sides {
        if {![ladder_inside [ladder_box $side] $outer] || [ladder_overlap [ladder_box $side] [list $x0 $y0 $x1 $y1]]} {
            set inside 0
        }
    }
    list [llength $sides] $inside [expr {[area [dict get $plan shapes] psd] == ($x1 - $x0 + 1000) * ($y1 - $y0 + 1000) - ($x1 - $x0) * ($y1 - $y0)}] \
        [llength [ladder_layer $plan nsd]] [llength [ladder_layer $plan nwell]]
} {4 1 1 0 0}

test ladder-ring-around {every PCell outline and wire but the bottom net's lies 0.5 um inside the ring} {
    set result {}
    foreach params [list $ladder_vco $ladder_edges] table [list [ladder_table] $ladder_edge_table] {
        set plan [ladder_plan $params]
        lassign [dict get $plan ring_box] x0 y0 x1 y1
        set clear [list [expr {$x0 + 500}] [expr {$y0 + 500}] [expr {$x1 - 500}] [expr {$y1 - 500}]]
        set outside 0
        foreach box [ladder_outlines $plan $table] {
            if {![ladder_inside $box $clear]} {incr outside}
        }
        set bottom [lrange [dict get $plan ports vss] 1 end]
        foreach wire [ladder_wires $plan] {
            set box [ladder_box $wire]
            if {![ladder_inside $box $clear] && ![ladder_overlap $box $bottom]} {incr outside}
        }
        lappend result $outside
    }
    set result
} {0 0}

test ladder-ring-label {the bottom net's label lies on the ring's lower side} {
    set result {}
    foreach params [list $ladder_vco [dict replace $ladder_vco ring_width 2]] {
        set plan [ladder_plan $params]
        lassign [dict get $plan ring_box] x0 y0 x1 y1
        set width [expr {[dict exists $params ring_width] ? 2000 : 500}]
        lassign [dict get $plan ports vss] layer a b c d
        lappend result $layer [expr {$a >= $x0 && $c <= $x1 && $b == $y0 - $width && $d == $y0}]
    }
    set result
} {m1 1 m1 1}

test ladder-ring-origin {the ring's outer corner is the origin and sets the cell size} {
    set plan [ladder_plan [dict replace $ladder_vco ring_width 0.3]]
    lassign [dict get $plan ring_box] x0 y0 x1 y1
    lassign [dict get $plan size] width height
    list $x0 $y0 [expr {$width - $x1}] [expr {$height - $y1}]
} {300 300 300 300}

# WIRES
test ladder-wire-width {every wire is 2.4 um wide or more, 1.2 mA at 0.5 mA/um on Metal1} {
    set narrow {}
    foreach params [list $ladder_vco $ladder_edges [dict replace $ladder_vco chain {rl_short rl_mid rl_long} nets {a b c d}]] {
        foreach wire [ladder_wires [ladder_plan $params]] {
            lassign [ladder_box $wire] x0 y0 x1 y1
            if {min($x1 - $x0, $y1 - $y0) < 2400} {lappend narrow $wire}
        }
    }
    set narrow
} {}

test ladder-wire-space {Metal1 of different nodes stays 0.22 um apart (M1.e)} {
    set closest ""
    foreach params [list $ladder_vco $ladder_edges] {
        set groups [ladder_groups [ladder_plan $params]]
        foreach a $groups {
            foreach b $groups {
                if {$a eq $b} continue
                foreach p $a {
                    foreach q $b {
                        set space [ladder_space $p $q]
                        if {$closest eq "" || $space < $closest} {set closest $space}
                    }
                }
            }
        }
    }
    expr {$closest >= 220}
} 1

test ladder-metal-only {the ladder draws Metal1 and the ring's layers only} {
    lsort -unique [lmap shape [dict get [ladder_plan $ladder_vco] shapes] {lindex $shape 0}]
} {m1 psc psd}

test ladder-summary {the summary gives the size and the ports in um} {
    set summary [beltank::summary [ladder_plan $ladder_vco]]
    list [dict get $summary size] [lindex [dict get $summary ports top] 0]
} {{16.400 13.820} m1}
