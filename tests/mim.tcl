# Sourced by tests/run.tcl, which holds miss and the tcltest set-up.

# Errorcode and message of a refused plan, or "no error".
proc mim_refusal {params} {
    if {[catch {beltank::mim_plan $params} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

proc mim_layer {plan layer} {
    lsearch -all -inline -exact -index 0 [dict get $plan shapes] $layer
}

proc mim_rect {plan layer} {
    set shapes [mim_layer $plan $layer]
    if {[llength $shapes] != 1} {
        error "[llength $shapes] shapes on $layer"
    }
    lrange [lindex $shapes 0] 1 end
}

# Margins of the outer rectangle beyond the inner one: left, bottom, right, top.
proc mim_margins {outer inner} {
    lassign $outer a b c d
    lassign $inner e f g h
    list [expr {$e - $a}] [expr {$f - $b}] [expr {$c - $g}] [expr {$d - $h}]
}

# The parameters that layout/NAME.tcl passes to mim
proc mim_sample {name} {
    lindex [layout_sample $name mim] 1
}

# The capacitor of xschem/NAME.sch: w, l and the nets on its top and bottom pins.
proc mim_schematic {name} {
    set channel [open [file join $::root xschem $name.sch]]
    set text [read $channel]
    close $channel
    if {![regexp {C \{sg13g2_pr/cap_cmim.sym\} (-?\d+) (-?\d+) 0 0 \{[^\}]*\nw=(\S+)\nl=(\S+)\n} $text -> x y w l]} {
        error "xschem/$name.sch holds no cap_cmim"
    }
    set nets {}
    foreach pin {-30 30} {
        set pattern [string map [list @x $x @y [expr {$y + $pin}]] {C \{lab_pin.sym\} @x @y [^\n]* lab=(\S+)\}}]
        if {![regexp $pattern $text -> net]} {
            error "xschem/$name.sch has no label on the pin at $pin"
        }
        lappend nets $net
    }
    return [list $w $l {*}$nets]
}

# PARAMETER ERRORS
set mim_cases {
    side-low      side       {side 4.995}         {mim: side = 4.995 um is below 5 um, the smallest MIM drawn}
    side-zero     side       {side 0}             {mim: side = 0 um is below 5 um*}
    side-negative side       {side -32}           {mim: side = -32 um is below 5 um*}
    side-high     side       {side 75.005}        {mim: side = 75.005 um is above 75 um, the kit's largest single MIM (MIM.g)}
    side-grid     side       {side 32.001}        {mim: side = 32.001 um is off the 0.005 um grid}
    side-text     side       {side wide}          {mim: side = 'wide' is not a number}
    side-unit     side       {side {32 um}}       {mim: side = '32 um' is not a number}
    side-empty    side       {side {}}            {mim: side = '' is not a number}
    side-missing  side       {}                   {mim: side is missing}
    unknown-key   tab        {side 32 tab left}   {mim: tab is not a parameter (allowed: side)}
    not-a-dict    parameters {side}               {mim: parameters must be a dict*}
}
foreach {name key params pattern} $mim_cases {
    test mim-param-$name "refused with the key $key: $params" {
        set result [mim_refusal $params]
        lassign $result code message
        expr {$code eq [list BELTANK PARAM mim $key] && [string match $pattern $message]
              ? "refused" : $result}
    } refused
}

# just inside each limit
foreach {name params} {
    side-min   {side 5}
    side-max   {side 75}
    side-grid  {side 32.005}
} {
    test mim-limit-$name "accepted: $params" {
        mim_refusal $params
    } {no error}
}

test mim-refused-before-drawing {an out-of-range side is refused before the drawing asks for Magic} {
    catch {beltank::mim prim_mim_x {side 80}} message options
    list [dict get $options -errorcode] [beltank::in_magic]
} {{BELTANK PARAM mim side} 0}

# GEOMETRY
foreach side {5 32.005 75} {
    set nm [expr {int(round($side * 1000))}]
    test mim-square-$side "a $side um MIM is the requested square" {
        lassign [mim_rect [beltank::mim_plan [list side $side]] mimcap] x0 y0 x1 y1
        list [expr {$x1 - $x0}] [expr {$y1 - $y0}]
    } [list $nm $nm]

    test mim-layers-$side "one shape on each layer, and the plates are the only metal at $side um" {
        lsort [lmap shape [dict get [beltank::mim_plan [list side $side]] shapes] {lindex $shape 0}]
    } {m5 m6 mimcap mimcc}

    test mim-plate-$side "Metal5 holds the MIM by 0.6 um (MIM.c) and reaches 5 um to the right at $side um" {
        set plan [beltank::mim_plan [list side $side]]
        mim_margins [mim_rect $plan m5] [mim_rect $plan mimcap]
    } {600 600 5000 600}

    test mim-vmim-$side "the Vmim field lies 0.36 um inside the MIM (MIM.d) at $side um" {
        set plan [beltank::mim_plan [list side $side]]
        mim_margins [mim_rect $plan mimcap] [mim_rect $plan mimcc]
    } {360 360 360 360}

    test mim-top-plate-$side "TopMetal1 covers the MIM exactly at $side um" {
        set plan [beltank::mim_plan [list side $side]]
        expr {[mim_rect $plan m6] eq [mim_rect $plan mimcap]}
    } 1
}

test mim-area-max {the largest MIM is the kit's 5625 um2 (MIM.g)} {
    lassign [mim_rect [beltank::mim_plan {side 75}] mimcap] x0 y0 x1 y1
    expr {($x1 - $x0) * ($y1 - $y0)}
} 5625000000

test mim-origin {the cell starts at the origin and its size is the Metal5's} {
    set plan [beltank::mim_plan {side 32}]
    list [dict get $plan size] [mim_rect $plan m5]
} {{37600 33200} {0 0 37600 33200}}

# PORTS
test mim-ports {top on TopMetal1 over the whole plate, bottom on Metal5} {
    set plan [beltank::mim_plan {side 32}]
    list [lsort [dict keys [dict get $plan ports]]] [dict get $plan ports top] [dict get $plan ports bottom]
} {{bottom top} {m6 600 600 32600 32600} {m5 34600 0 37600 33200}}

test mim-port-order {the labels give top first, as the schematic's pins} {
    lmap label [dict get [beltank::mim_plan {side 32}] labels] {lindex $label 0}
} {top bottom}

foreach side {5 75} {
    test mim-bottom-clear-$side "at $side um the bottom port lies on the Metal5 tab, 2 um beyond the MIM and clear of TopMetal1" {
        set plan [beltank::mim_plan [list side $side]]
        lassign [dict get $plan ports bottom] layer b0 b1 b2 b3
        lassign [mim_rect $plan m5] p0 p1 p2 p3
        lassign [mim_rect $plan mimcap] - - m2 -
        set overlap 0
        foreach shape [mim_layer $plan m6] {
            lassign $shape - x0 y0 x1 y1
            if {$x0 < $b2 && $b0 < $x1 && $y0 < $b3 && $b1 < $y1} {set overlap 1}
        }
        list $layer [expr {$b0 - $m2}] [expr {$b2 - $b0}] $overlap \
            [expr {$b0 >= $p0 && $b1 >= $p1 && $b2 <= $p2 && $b3 <= $p3}]
    } {m5 2000 3000 0 1}
}

test mim-ports-inside {every port lies inside the cell} {
    set inside 1
    foreach side {5 32 75} {
        set plan [beltank::mim_plan [list side $side]]
        lassign [dict get $plan size] width height
        dict for {name rect} [dict get $plan ports] {
            lassign $rect layer x0 y0 x1 y1
            if {$x0 < 0 || $y0 < 0 || $x1 > $width || $y1 > $height} {set inside 0}
        }
    }
    set inside
} 1

test mim-slits {at 75 um the Metal5 beyond the MIM is at most 5 um deep, well under the 30 um of Slt.c} {
    set plan [beltank::mim_plan {side 75}]
    lmap margin [mim_margins [mim_rect $plan m5] [mim_rect $plan mimcap]] {expr {$margin <= 30000}}
} {1 1 1 1}

test mim-plate-area {the plates' metal areas, for a gate's antenna ratio} {
    dict get [beltank::mim_plan {side 32}] plate_area
} {top 1024000000 bottom 1248320000}

test mim-summary {the summary gives the size and the ports in um} {
    set summary [beltank::summary [beltank::mim_plan {side 5}]]
    list [dict get $summary size] [dict get $summary ports bottom]
} {{10.600 6.200} {m5 7.600 0.000 10.600 6.200}}

# SAMPLE CELLS
foreach {name side} {prim_mim 32 prim_mim_2 5} {
    test mim-sample-$name "layout/$name.tcl draws a $side um MIM" {
        mim_sample $name
    } [list side $side]

    test mim-schematic-$name "xschem/$name.sch holds a $side um cap_cmim with top on its first pin" {
        mim_schematic $name
    } [list ${side}e-6 ${side}e-6 top bottom]
}

test mim-sample-missing {a missing layout script fails} -body {
    mim_sample prim_mim_none
} -returnCodes error -match glob -result {layout/prim_mim_none.tcl: *}
