# The pad bench that signoff runs (command mode): tclsh bench/pad.tcl
# signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the corner's values.
set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir measure.tcl]

namespace eval pad {
    variable frequency 1.85e9
    variable names {0v half vdd}
    variable levels {0 {@vvdd[dc] / 2} {@vvdd[dc]}}     ;# vdd as the header sets it
    # the kit's dantenna and dpantenna are each three diodes of these models
    variable junctions {dantenna {darea dperim dcorner} dpantenna {dparea dpperim dpcorner}}
}

# NETLIST
# Port order of .subckt analog_pad, continuation lines included.
proc pad::ports {text} {
    set text [regsub -all {\n\+} $text " "]
    set found [regexp -all -inline -line -nocase {^\.subckt\s+analog_pad\s(.*)$} $text]
    if {![llength $found]} {
        error "the netlist holds no .subckt analog_pad"
    }
    if {[llength $found] > 2} {
        error "the netlist holds [expr {[llength $found] / 2}] subcircuits analog_pad"
    }
    set ports [lsearch -all -inline -not [regexp -all -inline {\S+} [lindex $found 1]] *=*]
    foreach port {pad vdd vss} {
        if {[lsearch -exact -nocase $ports $port] < 0} {
            error "analog_pad has no port $port (ports: $ports)"
        }
    }
    foreach port $ports {
        if {[string tolower $port] ni {pad vdd vss}} {
            error "analog_pad has port $port, the bench drives only pad, vdd and vss"
        }
    }
    if {[llength $ports] != 3} {
        error "analog_pad repeats a port (ports: $ports)"
    }
    return $ports
}

# The kinds of the kit's pad diodes that the netlist instantiates, which the junction figure
# needs.
proc pad::diodes {text} {
    set kinds {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set last ""
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} break
            set last $word
        }
        set last [string tolower $last]
        if {$last in {dantenna dpantenna} && $last ni $kinds} {lappend kinds $last}
    }
    if {![llength $kinds]} {
        error "the netlist holds no dantenna or dpantenna, so there is no junction to count"
    }
    return [lsort $kinds]
}

# DECK
# The levels run twice: with the kit's diode models as they are (the row's figure), then with
# the series resistance of the models of the given kinds set to 0, which leaves the junctions
# alone. ngspice drops a model that no instance uses, so only those are altered.
proc pad::deck {title header netlist ports kinds} {
    variable frequency
    variable levels
    variable junctions
    set deck [list "* $title" ".include $header" ".include $netlist" \
        "Xdut $ports analog_pad" "Vvdd vdd 0 {vdd}" "Vvss vss 0 0" "Vpad pad 0 dc 0 ac 1" \
        ".control" "set num_threads=1"]

    # Each level starts from no plot, so a failed ac leaves nothing for the echo to print.
    # ngspice counts the current of vpad from its + node (pad) through the source, so the
    # current that a capacitor on the pad draws reads -j w C and the sign is flipped.
    foreach pass {cap_ff junction_ff} {
        if {$pass eq "junction_ff"} {
            foreach kind $kinds {
                foreach model [dict get $junctions $kind] {
                    lappend deck "altermod $model rs = 0"
                }
            }
        }
        set index 0
        foreach level $levels {
            lappend deck "destroy all" "alter vpad dc = $level" "ac lin 1 $frequency $frequency" \
                "let cap = -imag(i(vpad)) / (2 * pi * $frequency) * 1e15" \
                "echo \"${pass}_level$index = \$&cap\""
            incr index
        }
    }
    lappend deck ".endc" ".end"
    return [join $deck \n]\n
}

# LOG
# Capacitances in fF from the log, as {modelled junction}, each in the order of the levels.
proc pad::read_log {path} {
    variable levels
    if {[catch {open $path r} channel]} {
        error "cannot read the ngspice log $path"
    }
    set text [read $channel]
    close $channel

    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:} $line]} {
            error "$path: ngspice reports '[string trim $line]'"
        }
        if {![regexp {^(cap|junction)_ff} $line]} continue
        if {![regexp {^(cap|junction)_ff_level(\d+) = (\S+)\s*$} $line -> pass index value]
                || $index >= [llength $levels] || ![measure::is_number $value]} {
            error "$path: cannot parse '$line'"
        }
        if {[dict exists $found $pass $index]} {
            error "$path: ${pass}_ff level $index appears twice"
        }
        dict set found $pass $index $value
    }

    set result {}
    foreach pass {cap junction} {
        set values {}
        for {set index 0} {$index < [llength $levels]} {incr index} {
            if {![dict exists $found $pass $index]} {
                error "$path: no line ${pass}_ff_level$index"
            }
            lappend values [dict get $found $pass $index]
        }
        lappend result $values
    }
    return $result
}

proc pad::largest {values} {
    if {![llength $values]} {
        error "no capacitance to pick from"
    }
    foreach value $values {
        if {![measure::is_number $value]} {
            error "'$value' is not a capacitance"
        }
    }
    return [tcl::mathfunc::max {*}$values]
}

# RUN
proc pad::run {} {
    variable names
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
    set ports [ports $text]
    set kinds [diodes $text]

    set channel [open [file join $folder pad.sp] w]
    puts -nonewline $channel [deck "pad bench, $::env(SIGNOFF_CORNER)" $::env(SIGNOFF_HEADER) $netlist $ports $kinds]
    close $channel
    set log [file join $folder pad.log]
    file delete $log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b pad.sp < /dev/null > pad.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed: $message (see $log)"
    }

    lassign [read_log $log] values junctions
    foreach name $names value $values {
        puts [format "added_cap_ff_%s = %.4g" $name $value]
    }
    puts [format "added_cap_ff = %.4g" [largest $values]]
    foreach name $names value $junctions {
        puts [format "added_cap_junction_ff_%s = %.4g" $name $value]
    }
    puts [format "added_cap_junction_ff = %.4g" [largest $junctions]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    pad::run
}
