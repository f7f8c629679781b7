# Procs that write an xschem schematic from placed devices joined by wires. A device's
# pins are found from its symbol's pin offsets, mirrored when the device is flipped, so that
# a wire can start exactly on a pin.
namespace eval draw {
    variable lines {}
    variable labels 0
    variable named {}

    # pin offsets of each symbol, unflipped
    variable pins {
        sg13g2_pr/sg13_lv_nmos.sym {d {20 -30} g {-20 0} s {20 30} b {20 0}}
        sg13g2_pr/sg13_lv_pmos.sym {d {20 30} g {-20 0} s {20 -30} b {20 0}}
        sg13g2_pr/rppd.sym {p {0 -30} m {0 30}}
        sg13g2_pr/cap_cmim.sym {top {0 -30} bottom {0 30}}
        sg13g2_pr/dantenna.sym {cathode {0 -30} anode {0 30}}
        sg13g2_pr/dpantenna.sym {cathode {0 -30} anode {0 30}}
        spiral.sym {la {0 -30} lc {-40 0} lb {0 30} sub {30 30}}
    }
}

proc draw::put {text} {
    variable lines
    lappend lines $text
}

proc draw::header {title} {
    variable lines {}
    variable labels 0
    variable named [dict create]
    put "v {xschem version=3.4.7 file_version=1.2}"
    foreach tag {G K V S E} {put "$tag {}"}
    put "T {$title} -200 -560 0 0 0.3 0.3 {}"
}

# Places symbol at x y and returns its pins as name -> {x y}.
proc draw::device {symbol name x y properties {flip 0}} {
    variable pins
    set text "name=$name"
    foreach {key value} $properties {append text "\n$key=$value"}
    put "C {$symbol} $x $y 0 $flip {$text\n}"
    set placed [dict create]
    dict for {pin offset} [dict get $pins $symbol] {
        lassign $offset dx dy
        if {$flip} {set dx [expr {-$dx}]}
        dict set placed $pin [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    return $placed
}

proc draw::mos {kind name x y size {flip 0}} {
    set properties [dict merge $size [list m 1 model sg13_lv_$kind spiceprefix X]]
    device sg13g2_pr/sg13_lv_$kind.sym $name $x $y $properties $flip
}

proc draw::rppd {name x y width length} {
    device sg13g2_pr/rppd.sym $name $x $y [list w ${width}e-6 l ${length}e-6 model rppd body vss spiceprefix X b 0 m 1]
}

proc draw::mim {name x y side} {
    device sg13g2_pr/cap_cmim.sym $name $x $y [list model cap_cmim w ${side}e-6 l ${side}e-6 m 1 spiceprefix X]
}

# A wire through the given points, each an {x y} pair, in straight segments. The first wire
# of a net carries a small label, so that the netlist keeps the net's name.
proc draw::wire {net args} {
    variable named
    if {![dict exists $named $net]} {
        dict set named $net 1
        label [lindex $args 0] $net
    }
    foreach from [lrange $args 0 end-1] to [lrange $args 1 end] {
        lassign $from x0 y0
        lassign $to x1 y1
        put "N $x0 $y0 $x1 $y1 {lab=$net}"
    }
}

# A net label on a pin, for supplies and bodies; flip puts its text to the right.
proc draw::label {point net {flip 0}} {
    variable labels
    lassign $point x y
    put "C {lab_pin.sym} $x $y 0 $flip {name=l[incr labels] sig_type=std_logic lab=$net}"
}

# A port of the cell at point.
proc draw::port {point net} {
    variable labels
    lassign $point x y
    put "C {iopin.sym} $x $y 0 0 {name=p[incr labels] lab=$net}"
}

proc draw::at {pins pin} {
    dict get $pins $pin
}

proc draw::save {path} {
    variable lines
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# A box symbol of a subcircuit with pins on both sides, 20 apart; returns the pins as
# name -> {x y} relative to the symbol's origin.
proc draw::symbol {path name left right} {
    set rows [expr {max([llength $left], [llength $right])}]
    set half [expr {10 * $rows + 10}]
    set text [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=X1\"\n}" "V {}" "S {}" "E {}" \
        "L 4 -60 -$half 60 -$half {}" "L 4 60 -$half 60 $half {}" \
        "L 4 60 $half -60 $half {}" "L 4 -60 $half -60 -$half {}" \
        "T {@name} -55 [expr {-$half - 20}] 0 0 0.2 0.2 {}" "T {$name} -55 [expr {$half + 5}] 0 0 0.2 0.2 {}"]
    set pins [dict create]
    foreach side {left right} x {-80 80} edge {-60 60} {
        set y [expr {-$half + 20}]
        foreach pin [set $side] {
            lappend text "L 4 $x $y $edge $y {}" \
                "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$pin dir=inout}" \
                "T {$pin} [expr {$side eq "left" ? -55 : 15}] [expr {$y - 5}] 0 0 0.15 0.15 {}"
            dict set pins $pin [list $x $y]
            incr y 20
        }
    }
    set channel [open $path w]
    puts $channel [join $text \n]
    close $channel
    return $pins
}
