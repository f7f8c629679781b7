# Capacitance that the layout adds on the tank nodes, from our extraction of the vco: every
# capacitor of the netlist with one end on tankp or tankn, summed by the net at its other end.
# tclsh study/tank_share.tcl build/extracted/vco.spice
# Prints, for each tank node, its sum and the parts to the other tank node, to the varactor
# gates (gp*, gn*, each in series with its coupling capacitor) and to all other nets, in fF.

namespace eval share {}

# A capacitor's value with its SPICE scale suffix, in fF.
proc share::femto {raw} {
    set scales {f 1 p 1e3 n 1e6 u 1e9 a 1e-3}
    if {[regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnua]?)f?$} $raw -> number suffix]} {
        if {$suffix eq ""} {
            return [expr {$number * 1e15}]
        }
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    error "capacitor value '$raw' is not a number"
}

# Sums for each of nodes: total, other (the other node of the pair), gates, rest, in fF.
proc share::sums {text nodes} {
    set result [dict create]
    foreach node $nodes {
        dict set result $node {total 0.0 other 0.0 gates 0.0 rest 0.0}
    }
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "capacitor line '$line' is not NAME NODE NODE VALUE"
        }
        lassign $words - a b raw
        set value [femto $raw]
        foreach {node far} [list $a $b $b $a] {
            if {$node ni $nodes} continue
            if {$far in $nodes} {
                set part other
            } elseif {[regexp {^g[pn][0-9]+$} $far]} {
                set part gates
            } else {
                set part rest
            }
            dict with result $node {
                set total [expr {$total + $value}]
                set $part [expr {[set $part] + $value}]
            }
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh study/tank_share.tcl NETLIST"
        exit 2
    }
    set channel [open [lindex $argv 0] r]
    set text [read $channel]
    close $channel
    set sums [share::sums $text {tankp tankn}]
    dict for {node parts} $sums {
        if {[dict get $parts total] == 0} {
            error "no capacitor on $node in [lindex $argv 0]"
        }
        dict for {part value} $parts {
            puts [format "%s_%s_ff = %.2f" $node $part $value]
        }
    }
}
