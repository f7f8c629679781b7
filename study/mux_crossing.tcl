# Runs signoff's mux bench (bench/mux.tcl) on the tg_mux schematic outside signoff, with a
# header written the way signoff writes its own, at crossings of study/crossings.toml:
# tclsh study/mux_crossing.tcl ?-corners PATH? FOLDER ?CORNER ...?    (default ss_cold)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench corners.tcl]

set specification [file join $root study crossings.toml]
if {[lindex $argv 0] eq "-corners"} {
    set specification [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {![llength $argv]} {
    puts stderr "usage: tclsh study/mux_crossing.tcl ?-corners PATH? FOLDER ?CORNER ...?"
    exit 2
}
set folder [file normalize [lindex $argv 0]]
set netlist [file join $root build schematic tg_mux.spice]
if {![file exists $netlist]} {
    puts stderr "no $netlist (make build/schematic/tg_mux.spice)"
    exit 1
}

set corners [corners::read $specification]
set names [lrange $argv 1 end]
if {![llength $names]} {set names ss_cold}
foreach name $names {
    if {![dict exists $corners $name]} {
        puts stderr "$specification has no corner $name"
        exit 1
    }
    dict with corners $name {}
    set run [file join $folder $name]
    file mkdir $run
    corners::environment $name [dict get $corners $name] $run $root $netlist
    puts "# $name: $process, $temp C, $vdd V"
    corners::run_bench $root mux.tcl $name
}
