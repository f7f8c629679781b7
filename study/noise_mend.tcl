# The noise bench on our extraction of the vco with every gate-bias resistor FACTOR times as
# long, run outside signoff with a header written the way signoff writes its own:
# tclsh study/noise_mend.tcl FOLDER CORNER FACTOR
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study loss_budget.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh study/noise_mend.tcl FOLDER CORNER FACTOR"
    exit 2
}
lassign $argv folder name factor
set run [file normalize [file join $folder $name]]
file mkdir $run
set corners [corners::read [file join $root signoff vco.limits.toml]]
set corner [dict get $corners $name]
set channel [open [file join $root build extracted vco.spice] r]
set text [read $channel]
close $channel
set nets {}
for {set index 0} {$index < 4} {incr index} {lappend nets gp$index gn$index}
set netlist [noise::write [file join $run vco_longer.spice] [budget::resistors_longer $text $nets $factor]\n]
corners::environment $name $corner $run $root $netlist
cd $root
exec tclsh bench/noise.tcl >@ stdout 2>@ stderr
