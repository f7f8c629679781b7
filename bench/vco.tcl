# The vco bench that signoff runs (command mode): tclsh bench/vco.tcl
# signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the corner's values.
set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir vco_core.tcl]

namespace eval vco {
    variable root [file dirname $::bench_dir]
    variable testbench [file join $root build schematic tb vco_tb.spice]
    variable edge 1e-9              ;# en and the reference rise here
    variable turn_on 40e-9          ;# first pass, no kick: the tail current alone
    variable stop 75e-9
    variable step 5e-12
    variable kick 1e-6              ;# 0.1 ns, about 0.06 mV across the tank
    variable tail 10e-9             ;# settled figures over the last 10 ns
    variable tolerance 0.005        ;# gate bias settled within 5 mV
    variable segments 4
    variable low 1800.0
    variable high 1900.0
    # instance paths of the varactor gates and of the tail, in ngspice's names (vco::paths)
    variable gates xdut
    variable tail_path xdut
    # the tail: an sg13_lv_pmos instance with ct on its drain or on its source
    variable tail_pattern {^[Xx]\S*\s+(ct\s+\S+\s+\S+|\S+\s+\S+\s+ct)\s+\S+\s+sg13_lv_pmos\s}
}

# NETLIST
# signoff's netlist of the cells with the varactors' series resistance, and a 0 V source in
# the drain of the tail to read its current. The tail is the sg13_lv_pmos with ct on its drain
# or, where an extraction names the two ends the other way round, on its source; the source
# goes in whichever end is ct.
proc vco::dut {text} {
    variable segments
    set found [varactor::count $text]
    if {$found != 2 * $segments} {
        error "the netlist holds $found varactors, the bench expects [expr {2 * $segments}]"
    }
    set text [varactor::insert_series $text]
    set lines [split $text \n]
    set tail [lsearch -all -regexp $lines $vco::tail_pattern]
    if {[llength $tail] != 1} {
        error "the netlist holds [llength $tail] sg13_lv_pmos with ct on its drain or source, the bench expects 1"
    }
    set index [lindex $tail 0]
    set line [lindex $lines $index]
    if {![regsub {^(\S+\s+)ct(\s)} $line {\1ct_probe\2} line]} {
        regsub {^(\S+\s+\S+\s+\S+\s+)ct(\s)} $line {\1ct_probe\2} line
    }
    set lines [lreplace $lines $index $index $line "Vtail ct_probe ct 0"]
    return [join $lines \n]
}

# Instance paths below the testbench's xdut of the subcircuit that holds the varactor gates
# (net gp0) and of the one that holds the tail (the sg13_lv_pmos with ct on its drain or source), as
# {gates tail}. A flat netlist gives xdut for both.
proc vco::paths {text} {
    set cell ""
    set children [dict create]
    set owners [dict create]
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set cell [lindex $words 1]
            dict set children $cell {}
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set cell ""
            continue
        }
        if {$cell eq "" || ![string match x* [lindex $words 0]]} continue
        set last ""
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} break
            set last $word
        }
        dict lappend children $cell [list [lindex $words 0] $last]
        if {"gp0" in [lrange $words 1 end]} {dict set owners gates $cell}
        if {[regexp $vco::tail_pattern [string tolower $line]]} {
            dict set owners tail $cell
        }
    }
    if {![dict exists $children vco]} {
        error "the netlist holds no .subckt vco"
    }
    set result {}
    foreach what {gates tail} {
        if {![dict exists $owners $what]} {
            error "the netlist holds no [dict get {gates {gate net gp0} tail {sg13_lv_pmos with ct on its drain or source}} $what]"
        }
        set path [path_below $children vco [dict get $owners $what]]
        if {$path eq ""} {
            error "the netlist holds no instance path from vco to [dict get $owners $what]"
        }
        lappend result $path
    }
    return $result
}

# The instance path from cell down to target, starting at xdut.
proc vco::path_below {children cell target {path xdut}} {
    if {$cell eq $target} {return $path}
    foreach child [dict get $children $cell] {
        lassign $child name kind
        if {![dict exists $children $kind]} continue
        set found [path_below $children $kind $target $path.$name]
        if {$found ne ""} {return $found}
    }
    return ""
}

# The testbench's own lines from its xschem netlist, without its copy of the cells.
proc vco::testbench_lines {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read the testbench netlist $path (make schematic)"
    }
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\* expanding|^\.subckt|^\.end} $line]} break
        if {[regexp {^\*} $line] || [string trim $line] eq ""} continue
        lappend lines $line
    }
    if {![llength [lsearch -all -regexp $lines {^[Xx]dut\s.*\svco$}]]} {
        error "$path holds no instance Xdut of vco"
    }
    return $lines
}

proc vco::deck {title header dut lines tune kick_time stop wave vectors} {
    variable step
    variable kick
    set deck [list "* $title" ".include $header" ".include $dut" \
        ".param tune = $tune kick = $kick kick_time = $kick_time" {*}$lines \
        ".control" "set num_threads=1" "tran $step $stop 0 $step" \
        "set wr_singlescale" "set wr_vecnames" \
        "let vd = v(xdut.tankp) - v(xdut.tankn)" "let vo = v(outp) - v(outn)" \
        "let idd = -i(Vvddc)" "let iddb = -i(Vvddb)" "let itail = i(v.$vco::tail_path.vtail)" \
        "let ibuf = -i(Vtee)" \
        "wrdata $wave $vectors" ".endc" ".end"]
    return [join $deck \n]\n
}

# Runs one deck in folder and returns its waveforms.
proc vco::simulate {folder label text} {
    set deck [file join $folder $label.sp]
    set wave [file join $folder $label.txt]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    file delete $wave
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $label.sp < /dev/null > $label.log 2>@1}]
    cd $here
    if {![file exists $wave]} {
        error "$label: ngspice wrote no waveform (see $folder/$label.log)"
    }
    set data [measure::read_wrdata $wave]
    file delete $wave
    return $data
}

# MEASUREMENT
# Prints name = value, or a note where the run gives no such figure, so that signoff finds
# the figure missing rather than a made-up number.
proc vco::report {name script {format %.4g}} {
    set code [catch {uplevel 1 $script} result options]
    if {$code == 1 && [lindex [dict get $options -errorcode] 0] eq "MEASURE"
            && [lindex [dict get $options -errorcode] 1] in {NOSTART UNSETTLED}} {
        puts "note: no $name: $result"
        return ""
    }
    if {$code != 0} {
        return -options $options $result
    }
    puts "$name = [format $format $result]"
    return $result
}

# Gate bias settling of the slowest segment after the edge, as in the core bench.
proc vco::settling {data} {
    variable edge
    variable stop
    variable tolerance
    variable segments
    set worst 0.0
    for {set index 0} {$index < $segments} {incr index} {
        set worst [expr {max($worst, [bench::gate_settling $data $vco::gates $index $edge $stop $tolerance])}]
    }
    return $worst
}

# Every gate's peaks against body and channel over the whole run from the en edge, printed
# gate by gate; returns the worst of each kind and the largest figure with its gate.
proc vco::oxide {label data tune} {
    variable edge
    variable stop
    set peaks [bench::gate_peaks_each $data $vco::gates $tune $edge $stop]
    dict for {gate figures} $peaks {
        lassign $figures body forward reverse
        puts [format "%s.%s_body_peak_v = %.4f" $label $gate $body]
        puts [format "%s.%s_tune_peak_v = %.4f" $label $gate $forward]
        puts [format "%s.tune_%s_peak_v = %.4f" $label $gate $reverse]
    }
    lassign [bench::worst_peaks $peaks] body forward reverse
    lassign [bench::gate_stress $peaks $bench::rating] worst gate kind over
    puts [format "%s.gate_body_peak_v = %.4f" $label $body]
    puts [format "%s.gate_tune_peak_v = %.4f" $label $forward]
    puts [format "%s.tune_gate_peak_v = %.4f" $label $reverse]
    return [dict create gate_body_peak_v $body gate_tune_peak_v $forward tune_gate_peak_v $reverse \
                gate_peak [list $worst $gate $kind] gate_peaks_over $over]
}

# Figures of one tune from its waveforms, as a dict; printed with the tune in their names.
proc vco::measure_tune {label data tune} {
    variable edge
    variable stop
    variable tail
    set time [dict get $data time]
    set vd [dict get $data vd]
    set start [expr {$stop - $tail}]
    set figures [dict create freq_mhz "" startup_ns "" hd2_dbc "" hd3_dbc ""]
    set figures [dict merge $figures [oxide $label $data $tune]]

    dict set figures core_current_ma [report $label.core_current_ma {
        expr {1e3 * [measure::mean $time [dict get $data idd] $start $stop]}
    }]
    # the buffer's drain current, fed to both pads from Vtee, for the width of its lines
    dict set figures buffer_current_ma [report $label.buffer_current_ma {
        expr {1e3 * [measure::mean $time [dict get $data ibuf] $start $stop]}
    }]
    dict set figures pad_swing_vpp [report $label.pad_swing_vpp {
        measure::swing $time [dict get $data vo] $start $stop
    }]
    set amplitude [report $label.tank_amplitude_v {measure::amplitude $time $vd $start $stop}]
    dict set figures tank_amplitude_v $amplitude
    if {$amplitude ne ""} {
        dict set figures startup_ns [report $label.startup_ns {
            expr {1e9 * [measure::startup $time $vd $edge $amplitude]}
        }]
    }
    set settle [report $label.settle_ns {expr {1e9 * [settling $data]}} %.1f]
    dict set figures settle_ns $settle
    if {$amplitude ne "" && $settle ne ""} {
        set from [expr {$edge + 1e-9 * $settle}]
        set frequency [report $label.freq_mhz {
            expr {1e-6 * [measure::frequency $time $vd $from $stop]}
        } %.1f]
        dict set figures freq_mhz $frequency
        if {$frequency ne ""} {
            set outp [dict get $data v(outp)]
            foreach key {hd2_dbc hd3_dbc} index {0 1} {
                dict set figures $key [report $label.pad_$key {
                    lindex [measure::harmonics $time $outp $start $stop [expr {1e6 * $frequency}]] $index
                } %.1f]
            }
        }
    }
    return $figures
}

# RUN
proc vco::run {} {
    variable testbench
    variable edge
    variable turn_on
    variable stop
    variable segments
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {error "$name is not set: signoff runs this bench"}
    }
    set folder $::env(SIGNOFF_DIR)
    set channel [open $::env(SIGNOFF_NETLIST) r]
    set text [read $channel]
    close $channel
    variable gates
    variable tail_path
    lassign [paths $text] gates tail_path
    set dut [file join $folder vco_dut.spice]
    set channel [open $dut w]
    puts $channel [dut $text]
    close $channel
    set lines [testbench_lines $testbench]
    set header $::env(SIGNOFF_HEADER)
    set corner $::env(SIGNOFF_CORNER)

    # tail turn-on, without a kick
    set data [simulate $folder turn_on [deck "vco bench, $corner, tail turn-on" $header $dut $lines \
        0 1 $turn_on [file join $folder turn_on.txt] {idd iddb itail}]]
    set time [dict get $data time]
    puts [format "en_low_core_current_ua = %.4g" [expr {1e6 * [lindex [dict get $data idd] 0]}]]
    puts [format "en_low_buffer_current_ua = %.4g" [expr {1e6 * [lindex [dict get $data iddb] 0]}]]
    set itail [dict get $data itail]
    set settled [measure::mean $time $itail [expr {$turn_on - 5e-9}] $turn_on]
    set reached [measure::crossing $time $itail [expr {0.9 * $settled}] $edge]
    puts [format "tail_on_ns = %.3g" [expr {1e9 * ($reached - $edge)}]]
    puts [format "tail_peak_ratio = %.3g" [expr {[measure::peak $time $itail $edge $turn_on] / $settled}]]

    # both ends of the tune range, kicked when the tail first reaches 90 %
    set vectors {vd vo idd iddb itail ibuf v(outp)}
    for {set index 0} {$index < $segments} {incr index} {
        lappend vectors v($gates.gp$index) v($gates.gn$index)
    }
    set ends [dict create]
    foreach tune {0 1.2} name {tune0 tune1p2} {
        set data [simulate $folder $name [deck "vco bench, $corner, tune $tune V" $header $dut $lines \
            $tune $reached $stop [file join $folder $name.txt] $vectors]]
        dict set ends $name [measure_tune $name $data $tune]
    }

    summary $ends
}

# The rows from the figures of both ends of the tune range: worst over the two ends.
proc vco::summary {ends} {
    variable low
    variable high
    set bottom [dict get $ends tune0 freq_mhz]
    set top [dict get $ends tune1p2 freq_mhz]
    if {$bottom ne "" && $top ne ""} {
        puts [format "freq_bottom_mhz = %.1f" $bottom]
        puts [format "freq_top_mhz = %.1f" $top]
        puts [format "band_margin_mhz = %.1f" [measure::band_margin [list $bottom $top] $low $high]]
    } else {
        puts "note: no band_margin_mhz, one end of the tune range gave no frequency"
    }
    foreach {name pick format} {core_current_ma max %.4g buffer_current_ma max %.4g pad_swing_vpp min %.4g startup_ns max %.4g
            hd2_dbc max %.4g hd3_dbc max %.4g gate_body_peak_v max %.4f gate_tune_peak_v max %.4f
            tune_gate_peak_v max %.4f} {
        set values [lmap end {tune0 tune1p2} {
            expr {[dict exists $ends $end $name] ? [dict get $ends $end $name] : ""}
        }]
        if {"" in $values} {
            puts "note: no $name at one end of the tune range"
            continue
        }
        puts [format "%s = $format" $name [tcl::mathfunc::$pick {*}$values]]
    }

    # the largest gate figure of both runs, and how many gates lie above the oxide rating
    set worst ""
    set over 0
    foreach end {tune0 tune1p2} {
        lassign [dict get $ends $end gate_peak] value gate kind
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $end.$gate $kind]
        }
        incr over [dict get $ends $end gate_peaks_over]
    }
    lassign $worst value gate kind
    puts [format "gate_peak_v = %.4f" $value]
    puts "note: the largest gate figure is ${kind}_peak_v of $gate, against a rating of $bench::rating V"
    puts "gate_peaks_over_rating = $over"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    vco::run
}
