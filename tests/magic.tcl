package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require beltank

proc drc_errors {cell} {
    load $cell -silent
    select top cell
    drc check
    drc catchup
    return [drc list count total]
}

proc port_names {cell} {
    load $cell -silent
    set names {}
    set index [port first]
    while {$index ne "" && $index >= 0} {
        lappend names [port $index name]
        set next [port $index next]
        if {$next eq "" || $next == $index} break
        set index $next
    }
    return [lsort $names]
}

# REFUSED PARAMETERS WRITE NO CELL
set refused {
    bad_xpair_w       xpair      {type n w 0.1 l 0.13 fingers 4}
    bad_xpair_key     xpair      {type n w 10 l 0.13 fingers 4 colour red}
    bad_xpair_fingers xpair      {type n w 10 l 0.13 fingers 0}
    bad_mirror_ratio  mirror     {type p w 4 l 0.5 fingers 2 ratio 2.5}
    bad_mirror_l      mirror     {type p w 4 l 0.1 fingers 2 ratio 4}
    bad_ring_box      guard_ring {type p box {0 0 4}}
}
foreach {cell kind params} $refused {
    test refused-$cell "$kind refuses $params and writes no cell" {
        set failed [catch {beltank::$kind $cell $params} message]
        list $failed [string match "$kind: *" $message] [cellname list exists $cell]
    } {1 1 0}
}

# DRAWN CELLS
set drawn {
    try_xpair_n  xpair      {type n w 10 l 0.13 fingers 8 dummies 2}          {bulk d1 d2 s}
    try_xpair_p  xpair      {type p w 5 l 0.2 fingers 4 dummies 1 ring_width 0.8} {bulk d1 d2 s}
    try_xpair_bare xpair    {type n w 2 l 0.13 fingers 4 dummies 1 ring 0}    {d1 d2 s}
    try_mirror_p mirror     {type p w 4 l 0.5 fingers 2 ratio 56 dummies 2}   {bulk out ref s}
    try_mirror_n mirror     {type n w 2 l 1 fingers 4 ratio 3 dummies 1}      {bulk out ref s}
    try_ring_p   guard_ring {type p box {0 0 6 4}}                            {bulk}
    try_ring_n   guard_ring {type n box {0 0 6 4} width 1}                    {bulk}
}
foreach {cell kind params ports} $drawn {
    test drawn-$cell "$kind draws $params with its ports and no Magic DRC error" {
        set summary [beltank::$kind $cell $params]
        list [lsort [dict keys [dict get $summary ports]]] [port_names $cell] [drc_errors $cell]
    } [list $ports $ports 0]
}

# the DRC query above must see a planted error
test drc-probe {a 0.1 um Metal1 line is an error} {
    load probe_cell -silent
    box values 0 0 0.1 2
    paint m1
    expr {[drc_errors probe_cell] > 0}
} 1

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
quit -noprompt
