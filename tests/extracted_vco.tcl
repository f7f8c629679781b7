# The vco bench on our extraction of the whole vco (design review finding 23): the bench must
# find exactly eight varactors (drain and source on tune, gate on a bias resistor) among the
# tied-off dummies that the extraction keeps, and the tail and gates by their nets, and it must
# refuse a copy of the same netlist with one varactor deleted.
# tclsh tests/extracted_vco.tcl build/extracted/vco.spice
# Prints a line a case and exits 1 when a case fails or the netlist cannot be read.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench vco.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/extracted_vco.tcl NETLIST"
    exit 2
}
set path [lindex $argv 0]
if {[catch {open $path r} channel]} {
    puts "FAIL extracted vco: cannot read $path (make extract)"
    exit 1
}
set text [read $channel]
close $channel

set failed 0
proc case {name ok detail} {
    puts [format "%s %s: %s" [expr {$ok ? "PASS" : "FAIL"}] $name $detail]
    if {!$ok} {incr ::failed}
}

set found [varactor::count $text]
case eight-varactors [expr {$found == 8}] "$found varactors found in $path"

set status [catch {vco::dut $text} message]
case bench-netlist [expr {$status == 0}] [expr {$status ? $message : "the bench takes the netlist"}]

set status [catch {vco::paths $text} paths]
case paths [expr {$status == 0 && $paths eq {xdut xdut}}] [expr {$status ? $paths : "gates and tail at $paths"}]

# one copy with the first varactor's statement deleted
set first [lindex [varactor::instances $text] 0]
set name [dict get $first name]
set lines [split $text \n]
set at [lsearch -regexp $lines "^[string map {$ \\$} $name]\\s"]
set status [catch {vco::dut [join [lreplace $lines $at $at] \n]} message]
case one-deleted [expr {$at >= 0 && $status == 1 && $message eq "the netlist holds 7 varactors, the bench expects 8"}] \
    "without $name: $message"

exit [expr {$failed ? 1 : 0}]
