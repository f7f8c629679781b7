# The mux bench that signoff runs (command mode): tclsh bench/mux.tcl
# signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the corner's values.
set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir measure.tcl]

namespace eval mux {
    variable ports {in0 in1 sel out vdd vss}
    variable step 0.005             ;# input level step, V
    variable offset 1e-3            ;# input level minus out, V
    variable tolerance 1e-6         ;# on a level, V
    variable columns {current_in0 current_in1 supply}
}

# NETLIST
# Port order of .subckt tg_mux, continuation lines included.
proc mux::ports {text} {
    variable ports
    set text [regsub -all {\n\+} $text " "]
    set found [regexp -all -inline -line -nocase {^\.subckt\s+tg_mux\s(.*)$} $text]
    if {![llength $found]} {
        error "the netlist holds no .subckt tg_mux"
    }
    if {[llength $found] > 2} {
        error "the netlist holds [expr {[llength $found] / 2}] subcircuits tg_mux"
    }
    set order [lsearch -all -inline -not [regexp -all -inline {\S+} [lindex $found 1]] *=*]
    set order [lmap port $order {string tolower $port}]
    foreach port $ports {
        if {$port ni $order} {
            error "tg_mux has no port $port (ports: $order)"
        }
    }
    foreach port $order {
        if {$port ni $ports} {
            error "tg_mux has port $port, the bench drives only [join $ports {, }]"
        }
    }
    if {[llength $order] != [llength $ports]} {
        error "tg_mux repeats a port (ports: $order)"
    }
    return $order
}

# DECK
# One sweep of the input level drives two copies of the cell, one with sel high (in1 passed)
# and one with sel low (in0 passed). In each, a source holds out at the level minus offset,
# so that the current through it is the selected gate's. The other input follows out through
# a controlled source, so that the gate that is off carries no voltage and adds no current.
# ngspice takes a current as converged within reltol, 1e-3 by default, which moved the figure
# by 0.06 % at typical, so the deck tightens it.
proc mux::deck {title header netlist order} {
    variable step
    variable offset
    set deck [list "* $title" ".include $header" ".include $netlist" ".option reltol=1e-6" \
        "Vvdd vdd 0 {vdd}" "Vvss vss 0 0" "Vlevel level 0 0"]
    foreach path {in0 in1} other {in1 in0} sel {vss vdd} {
        set nets [dict create $path level $other rest_$path sel $sel out out_$path vdd vdd vss vss]
        lappend deck "Xpass_$path [lmap port $order {dict get $nets $port}] tg_mux" \
            "Voffset_$path level out_$path $offset" "Erest_$path rest_$path 0 out_$path 0 1"
    }
    lappend deck ".control" "set num_threads=1" "let top = @vvdd\[dc\]" \
        "dc vlevel 0 \$&top $step" \
        "let current_in0 = -i(voffset_in0)" "let current_in1 = -i(voffset_in1)" "let supply = v(vdd)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata sweep.txt current_in0 current_in1 supply" \
        ".endc" ".end"
    return [join $deck \n]\n
}

# SWEEP
# The sweep as a dict of level, current_in0, current_in1 (lists in the order of the rows)
# and vdd.
proc mux::read_sweep {path} {
    variable columns
    variable step
    variable tolerance
    if {[catch {open $path r} channel]} {
        error "cannot read the sweep $path"
    }
    set text [read $channel]
    close $channel

    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields]} {lappend rows $fields}
    }
    if {![llength $rows]} {
        error "$path: empty"
    }
    set names [lrange [lindex $rows 0] 1 end]
    if {$names ne $columns} {
        error "$path: the header names '[lindex $rows 0]', the bench writes a level and '$columns'"
    }
    if {[llength $rows] < 3} {
        error "$path: [expr {[llength $rows] - 1}] rows, too few for a sweep"
    }

    set sweep [dict create level {} current_in0 {} current_in1 {} supply {}]
    set count 0
    foreach row [lrange $rows 1 end] {
        incr count
        if {[llength $row] != 4} {
            error "$path: row $count has [llength $row] fields, the header 4"
        }
        foreach field $row key {level current_in0 current_in1 supply} {
            if {![measure::is_number $field]} {
                error "$path: row $count: '$field' is not a number"
            }
            dict lappend sweep $key $field
        }
    }

    # every level from 0 to vdd, one step apart
    set supply [dict get $sweep supply]
    set vdd [lindex $supply 0]
    foreach value $supply {
        if {abs($value - $vdd) > $tolerance} {
            error [format "%s: vdd moves from %g to %g V during the sweep" $path $vdd $value]
        }
    }
    set levels [dict get $sweep level]
    if {abs([lindex $levels 0]) > $tolerance} {
        error [format "%s: the sweep starts at %g V, not 0" $path [lindex $levels 0]]
    }
    foreach from [lrange $levels 0 end-1] to [lrange $levels 1 end] {
        if {abs($to - $from - $step) > $tolerance} {
            error [format "%s: level %g V follows %g V, not one step of %g V" $path $to $from $step]
        }
    }
    if {abs([lindex $levels end] - $vdd) > $tolerance} {
        error [format "%s: the sweep ends at %g V, not at vdd (%g V)" $path [lindex $levels end] $vdd]
    }
    dict unset sweep supply
    dict set sweep vdd $vdd
    return $sweep
}

# MEASUREMENT
proc mux::resistances {currents} {
    variable offset
    lmap current $currents {
        if {![measure::is_number $current] || $current <= 0} {
            error "a current of $current A through the selected gate gives no on-resistance"
        }
        expr {$offset / $current}
    }
}

# The largest of values and its level, as {value level}; the first where two are equal.
proc mux::worst {levels values} {
    if {![llength $values] || [llength $levels] != [llength $values]} {
        error "[llength $levels] levels for [llength $values] resistances"
    }
    set index 0
    for {set at 1} {$at < [llength $values]} {incr at} {
        if {[lindex $values $at] > [lindex $values $index]} {set index $at}
    }
    return [list [lindex $values $index] [lindex $levels $index]]
}

# The value at the level nearest to target, which must lie within half a step of it.
proc mux::at {levels values target} {
    variable step
    if {![llength $levels] || [llength $levels] != [llength $values]} {
        error "[llength $levels] levels for [llength $values] resistances"
    }
    set best 0
    for {set index 1} {$index < [llength $levels]} {incr index} {
        if {abs([lindex $levels $index] - $target) < abs([lindex $levels $best] - $target)} {
            set best $index
        }
    }
    if {abs([lindex $levels $best] - $target) > $step / 2} {
        error [format "no level within half a step of %g V" $target]
    }
    return [lindex $values $best]
}

# The figures of a sweep, as lines "name = number", each path's before the largest.
proc mux::figures {sweep} {
    set levels [dict get $sweep level]
    set vdd [dict get $sweep vdd]
    set lines {}
    set largest ""
    foreach path {in0 in1} {
        set values [resistances [dict get $sweep current_$path]]
        lassign [worst $levels $values] value level
        lappend lines [format "ron_%s_ohm = %.3f" $path $value] \
            [format "ron_%s_worst_level_v = %.3f" $path $level]
        foreach name {0v half vdd} target [list 0 [expr {$vdd / 2}] $vdd] {
            lappend lines [format "ron_%s_%s_ohm = %.3f" $path $name [at $levels $values $target]]
        }
        if {$largest eq "" || $value > [lindex $largest 0]} {
            set largest [list $value $level $path]
        }
    }
    lassign $largest value level path
    lappend lines [format "ron_ohm = %.3f" $value] [format "ron_worst_level_v = %.3f" $level] \
        "note: the largest on-resistance is that of $path at [format %.3f $level] V"
    return $lines
}

# RUN
proc mux::run {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {error "$name is not set: signoff runs this bench"}
    }
    set folder $::env(SIGNOFF_DIR)
    set netlist $::env(SIGNOFF_NETLIST)
    if {[catch {open $netlist r} channel]} {
        error "cannot read the netlist $netlist"
    }
    set text [read $channel]
    close $channel
    set order [ports $text]

    set channel [open [file join $folder mux.sp] w]
    puts -nonewline $channel [deck "mux bench, $::env(SIGNOFF_CORNER)" $::env(SIGNOFF_HEADER) $netlist $order]
    close $channel
    set sweep [file join $folder sweep.txt]
    set log [file join $folder mux.log]
    file delete $sweep $log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b mux.sp < /dev/null > mux.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed: $message (see $log)"
    }
    set channel [open $log r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:} $line]} {
            close $channel
            error "ngspice reports '[string trim $line]' (see $log)"
        }
    }
    close $channel
    if {![file exists $sweep]} {
        error "ngspice wrote no sweep (see $log)"
    }

    foreach line [figures [read_sweep $sweep]] {
        puts $line
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mux::run
}
