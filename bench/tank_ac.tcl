# Resonance and Q of the tank cell, schematic against our extraction, from an AC run at
# typical: tclsh bench/tank_ac.tcl FOLDER ?TUNE ...?
set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir measure.tcl]
source [file join $bench_dir varactor.tcl]

namespace eval tank {
    variable root [file dirname $::bench_dir]
    variable netlists {
        schematic build/schematic/prim_tank.spice
        extracted build/extracted/prim_tank.spice
    }
    # taps as fractions of vddc and the centre tap at the pair's Vgs, from the vco's
    # operating point at typical
    variable taps {0.4608 0.5513 0.6317 0.7127}
    variable vdd 1.2
    variable centre 0.511
    variable start 1.2e9
    variable stop 2.6e9
    variable points 2801
}

# The subcircuit's text with the varactors' series resistance, and its port order.
proc tank::netlist {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path (make schematic extract)"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt prim_tank (.*)$} $text -> ports]} {
        error "$path holds no .subckt prim_tank"
    }
    if {[varactor::count $text] != 8} {
        error "$path holds [varactor::count $text] varactors, the tank has 8"
    }
    return [list [varactor::insert_series $text] $ports]
}

proc tank::deck {label core ports tune} {
    variable root
    variable taps
    variable vdd
    variable centre
    variable start
    variable stop
    variable points
    set lines [list "* tank $label, tune $tune V" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" \
        ".include [file join $root models spiral.lib]" ".include $core" \
        ".param ind_q = 10" ".temp 27" \
        "Vtune tune 0 $tune" "Vct ct 0 $centre" "Vss vss 0 0" \
        "Idrive tankp tankn dc 0 ac 1"]
    set index 0
    foreach tap $taps {
        lappend lines "Vtap$index tap$index 0 [expr {$tap * $vdd}]"
        incr index
    }
    lappend lines "X1 $ports prim_tank" ".control" "set num_threads=1" \
        "ac lin $points $start $stop" \
        "let z = v(tankn) - v(tankp)" "let zr = real(z)" "let zi = imag(z)" "let zm = abs(z)" \
        "meas ac f0 when zi=0 cross=1" "meas ac rp find zr at=f0" \
        "let half = rp / sqrt(2)" \
        "meas ac f1 when zm=half rise=1" "meas ac f2 when zm=half fall=1" \
        "let q = f0 / (f2 - f1)" "echo f0_mhz = \$&f0" "echo rp_ohm = \$&rp" "echo q = \$&q" \
        ".endc" ".end"
    return [join $lines \n]\n
}

proc tank::run {folder tunes} {
    variable netlists
    variable root
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set results [dict create]
    dict for {label path} $netlists {
        lassign [netlist [file join $root $path]] text ports
        set core [file join [file normalize $folder] $label.spice]
        set channel [open $core w]
        puts $channel $text
        close $channel
        foreach tune $tunes {
            set name [format %s.tune%.1f $label $tune]
            set channel [open [file join $folder $name.sp] w]
            puts -nonewline $channel [deck $label $core $ports $tune]
            close $channel
            set here [pwd]
            cd $folder
            catch {exec env PDK=ihp-sg13g2 ngspice -b $name.sp < /dev/null > $name.log 2>@1}
            cd $here
            set channel [open [file join $folder $name.log] r]
            set log [read $channel]
            close $channel
            foreach key {f0_mhz rp_ohm q} {
                if {![regexp -line "^$key = (\\S+)\$" $log -> value] || ![measure::is_number $value]} {
                    error "$name: no $key in $folder/$name.log"
                }
                if {$key eq "f0_mhz"} {set value [expr {$value * 1e-6}]}
                dict set results $tune $label $key $value
                puts [format "%s.%s = %.4g" $name $key $value]
            }
        }
    }
    foreach tune $tunes {
        set s [dict get $results $tune schematic]
        set e [dict get $results $tune extracted]
        puts [format "tune%.1f.f0_shift_mhz = %.1f" $tune [expr {[dict get $e f0_mhz] - [dict get $s f0_mhz]}]]
        puts [format "tune%.1f.q_ratio = %.3f" $tune [expr {[dict get $e q] / [dict get $s q]}]]
    }
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set tunes [lrange $argv 1 end]
    if {![llength $tunes]} {set tunes {0 0.6 1.2}}
    tank::run [lindex $argv 0] $tunes
}
