# The tank's loss budget at f0 on our extraction of the vco: the tank's differential conductance
# with the pair's loop broken, as the noise bench measures it, and again with one group of
# elements made lossless at a time. Each group's share is the conductance it takes away.
# tclsh study/loss_budget.tcl FOLDER CORNER TUNE
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench noise.tcl]
source [file join $root study vco_runs.tcl]

namespace eval budget {
    variable lossless 1e-6          ;# ohm in place of a series loss
    variable open 1e12              ;# ohm in place of the spiral's substrate resistance
    variable choke 1                ;# H in place of a bias resistor: its DC bias, no loss at f0
}

# LOSSLESS COPIES
# The kit's cap_cmim with its 55 mohm series resistor taken out.
proc budget::mim_lossless {text} {
    variable lossless
    set count 0
    set lines [lmap line [split $text \n] {
        set words [noise::words $line]
        if {[string match -nocase x* [lindex $words 0]] && [noise::model $words] eq "cap_cmim"} {
            incr count
            regsub -nocase {\scap_cmim(\s)} $line { cap_cmim_lossless\1} line
        }
        set line
    }]
    if {!$count} {noise::fail "the netlist holds no cap_cmim"}
    lappend lines ".subckt cap_cmim_lossless plus minus l=7u w=7u" "R1 plus 1 $lossless" \
        "C1 1 minus cmim_core l=l/1e-6 w=w/1e-6 scale=1" ".ends cap_cmim_lossless"
    return [join $lines \n]
}

# Our spiral model with its series and substrate resistance taken out.
proc budget::spiral_lossless {text model} {
    variable lossless
    variable open
    set count 0
    set lines [lmap line [split $text \n] {
        set words [noise::words $line]
        if {[string match -nocase x* [lindex $words 0]] && [noise::model $words] eq "inductor3"} {
            incr count
            regsub -nocase {\sinductor3(\s)} $line { inductor3_lossless\1} line
        }
        set line
    }]
    if {$count != 1} {noise::fail "the netlist holds $count inductor3, the study expects 1"}
    set start [string first ".subckt inductor3 " $model]
    set end [string first ".ends inductor3" $model]
    if {$start < 0 || $end < 0} {noise::fail "the spiral model holds no subckt inductor3"}
    set body [string range $model $start [expr {$end + 14}]]
    set body [string map [list ".subckt inductor3 " ".subckt inductor3_lossless " ".ends inductor3" ".ends inductor3_lossless" \
        "{rhalf}" $lossless "{rsubla}" $open "{rsublc}" $open "{rsublb}" $open] $body]
    return [join $lines \n]\n$body
}

# The varactors' series resistance, which the benches add, taken out.
proc budget::series_lossless {text} {
    variable lossless
    set count 0
    set lines [lmap line [split $text \n] {
        if {[regexp -nocase {^(Rrs_\S+\s+\S+\s+\S+\s+)\S+(.*)$} $line -> head tail]} {
            incr count
            set line "$head$lossless$tail"
        }
        set line
    }]
    if {$count != 8} {noise::fail "the netlist holds $count series resistors of varactors, the study expects 8"}
    return [join $lines \n]
}

# Kit resistors with one end on a net of nets, replaced by chokes, which keep the gates' DC
# bias and take no conductance at f0.
proc budget::resistors_open {text nets what} {
    variable choke
    set count 0
    set lines [lmap line [split $text \n] {
        set resistor [noise::resistor [noise::words $line]]
        if {$resistor ne ""} {
            lassign $resistor name - terminals
            if {[lindex $terminals 0] in $nets || [lindex $terminals 1] in $nets} {
                incr count
                set line "L[string range $name 1 end]_choke [join $terminals] $choke"
            }
        }
        set line
    }]
    if {!$count} {noise::fail "the netlist holds no $what"}
    return [list [join $lines \n] $count]
}

# Kit resistors with one end on a net of nets, their length times factor.
proc budget::resistors_longer {text nets factor} {
    set count 0
    set lines [lmap line [split $text \n] {
        set resistor [noise::resistor [noise::words $line]]
        if {$resistor ne ""} {
            lassign $resistor - - terminals
            if {[lindex $terminals 0] in $nets || [lindex $terminals 1] in $nets} {
                if {![regexp -nocase {(\sl\s*=\s*)([0-9.eE+-]+)u(\s|$)} $line -> head value tail]} {
                    noise::fail "a bias resistor's length is not in um: $line"
                }
                incr count
                regsub -nocase {\sl\s*=\s*[0-9.eE+-]+u(\s|$)} $line " l=[expr {$value * $factor}]u\\1" line
            }
        }
        set line
    }]
    if {$count != 8} {noise::fail "the netlist holds $count bias resistors, the study expects 8"}
    return [join $lines \n]
}

# The nets across a cap_cmim from tankp or tankn that are not varactor gates: the buffer's gates.
proc budget::buffer_gates {text} {
    set nets {}
    foreach line [split $text \n] {
        set words [noise::words $line]
        if {![string match -nocase x* [lindex $words 0]] || [noise::model $words] ne "cap_cmim"} continue
        set ends [lmap word [lrange $words 1 2] {string tolower $word}]
        foreach {a b} [list {*}$ends [lindex $ends 1] [lindex $ends 0]] {
            if {$a in {tankp tankn} && ![regexp {^g[pn][0-9]+$} $b] && $b ni {tankp tankn}} {
                lappend nets $b
            }
        }
    }
    if {[llength $nets] != 2} {noise::fail "the netlist holds [llength $nets] buffer gate nets, the study expects 2"}
    return $nets
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] ne [file normalize [info script]]} {
    return
}
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh study/loss_budget.tcl FOLDER CORNER TUNE"
    exit 2
}
lassign $argv folder corner tune
set folder [file normalize $folder]
file mkdir $folder
set corners [corners::read [file join $root signoff vco.limits.toml]]
set header [corners::header $corner [dict get $corners $corner] $folder $root]
set text [only_subckt [extracted_cells $root vco] vco]
set dut [vco::dut $text]
set channel [open [file join $root models spiral.lib] r]
set model [read $channel]
close $channel
set lines [concat [noise::steady_lines [vco::testbench_lines $vco::testbench]] \
    [list "Idrive xdut.tankn xdut.tankp dc 0 ac 1"]]

puts "# $corner, tune $tune V"
set gates [budget::buffer_gates $dut]
set segment_nets {}
for {set index 0} {$index < 4} {incr index} {lappend segment_nets gp$index gn$index}
set variants [list \
    whole $dut \
    spiral [budget::spiral_lossless $dut $model] \
    varactor_series [budget::series_lossless $dut] \
    gate_bias [lindex [budget::resistors_open $dut $segment_nets "gate-bias resistor"] 0] \
    mim [budget::mim_lossless $dut] \
    buffer_gate_bias [lindex [budget::resistors_open $dut $gates "buffer gate resistor"] 0]]
set results [dict create]
foreach {name variant} $variants {
    set path [noise::write [file join $folder budget_$name.spice] [noise::broken $variant]\n]
    noise::simulate $folder budget_$name [noise::deck "loss budget, $corner, $name, tune $tune V" \
        $header $path $lines $tune [noise::ac_control {} budget_$name.txt]] budget_$name.txt
    set ac [measure::read_wrdata [file join $folder budget_$name.txt]]
    set resonance [noise::resonance [dict get $ac time] [dict get $ac re_z] [dict get $ac im_z]]
    dict set results $name $resonance
    puts [format "%s: f0 %.2f MHz, Rp %.2f ohm, Q %.3f" $name [expr {1e-6 * [dict get $resonance f0]}] \
        [dict get $resonance rp] [dict get $resonance q]]
}
# THE MEND: the gate-bias resistors twice as long, AC and a transient beside the design's
set longer [budget::resistors_longer $dut $segment_nets 2]
set path [noise::write [file join $folder budget_longer.spice] [noise::broken $longer]\n]
noise::simulate $folder budget_longer [noise::deck "loss budget, $corner, bias resistors twice as long, tune $tune V" \
    $header $path $lines $tune [noise::ac_control {} budget_longer.txt]] budget_longer.txt
set ac [measure::read_wrdata [file join $folder budget_longer.txt]]
set mend [noise::resonance [dict get $ac time] [dict get $ac re_z] [dict get $ac im_z]]
puts [format "longer: f0 %.2f MHz, Rp %.2f ohm, Q %.3f" [expr {1e-6 * [dict get $mend f0]}] \
    [dict get $mend rp] [dict get $mend q]]
set steady_lines [noise::steady_lines [vco::testbench_lines $vco::testbench]]
foreach {name variant} [list whole $dut longer $longer] {
    set path [noise::write [file join $folder transient_$name.spice] $variant\n]
    if {[catch {noise::transient $folder transient_$name $header $path $steady_lines $tune} steady]} {
        puts "$name transient: $steady"
        continue
    }
    puts [format "%s transient: f %.2f MHz, amplitude %.4f V, gates settled %.1f ns, core %.3f mA" $name \
        [expr {1e-6 * [dict get $steady frequency]}] [dict get $steady amplitude] \
        [expr {1e9 * [dict get $steady settle]}] [expr {1e3 * [dict get $steady current]}]]
}

set whole [expr {1.0 / [dict get $results whole rp]}]
set sum 0.0
puts [format "conductance_ms = %.4f" [expr {1e3 * $whole}]]
dict for {name resonance} $results {
    if {$name eq "whole"} continue
    set share [expr {($whole - 1.0 / [dict get $resonance rp]) / $whole}]
    set sum [expr {$sum + $share}]
    puts [format "share_%s = %.4f" $name $share]
}
puts [format "share_sum = %.4f" $sum]
puts [format "share_rest = %.4f" [expr {1 - $sum}]]
