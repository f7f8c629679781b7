# tclsh bench/vco_core.tcl ?-corners PATH? CORNER FOLDER ?TUNE ...?
set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir measure.tcl]
source [file join $bench_dir varactor.tcl]
source [file join $bench_dir corners.tcl]

namespace eval bench {
    variable root [file dirname $::bench_dir]
    variable edge 1e-9              ;# en rises here
    variable stop 75e-9
    variable step 5e-12
    variable load 100e-15           ;# buffer input, pad and wiring on each tank node
    variable reference 50e-6
    variable kick 1e-6              ;# 0.1 ns, about 0.06 mV across the tank
    variable tolerance 0.005        ;# gate bias settled within 5 mV
    variable tail 10e-9             ;# settled amplitude and current over the last 10 ns
    variable rating 1.32
    variable segments 4
}

# NETLIST
# The schematic's subcircuit with the hand-calculated series resistance of every varactor.
proc bench::core_netlist {schematic count} {
    set channel [open $schematic r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt vco_core (.*)$} $text -> ports]} {
        error "$schematic holds no .subckt vco_core"
    }
    set found [varactor::count $text]
    if {$found != $count} {
        error "$schematic holds $found varactors, the bench expects $count"
    }
    return [list [varactor::insert_series $text] $ports]
}

proc bench::deck {corner tune core ports wave} {
    variable root
    variable edge
    variable stop
    variable step
    variable load
    variable reference
    variable kick
    dict with corner {}
    set lines [list "* vco_core bench, $name, tune $tune V" \
        ".lib cornerMOSlv.lib mos_$process" \
        ".lib cornerRES.lib res_$res" \
        ".lib cornerCAP.lib cap_$cap" \
        ".include [file join $root models spiral.lib]" \
        ".include $core" \
        ".param ind_q = $ind_q bias_scale = $bias_scale" \
        ".temp $temp" \
        "" \
        "Vvdd vddc 0 $vdd" \
        "Vss vss 0 0" \
        "Vtune tune 0 $tune" \
        "Ven en 0 pulse(0 $vdd $edge 0.1n 0.1n 1 2)" \
        "Iref iref 0 \{[expr {$reference}] * bias_scale\}" \
        "Cloadp tankp 0 $load" \
        "Cloadn tankn 0 $load" \
        "Ikick tankp tankn pulse(0 $kick [expr {$edge + 0.1e-9}] 10p 10p 0.1n 1)" \
        "X1 $ports vco_core" \
        "" \
        ".control" \
        "set num_threads=1" \
        "tran $step $stop 0 $step" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "let vd = v(tankp) - v(tankn)" \
        "let idd = -i(Vvdd)"]
    set vectors {vd idd v(tune)}
    for {set index 0} {$index < $::bench::segments} {incr index} {
        lappend vectors v(x1.gp$index) v(x1.gn$index)
    }
    lappend lines "wrdata $wave $vectors" ".endc" ".end"
    return [join $lines \n]\n
}

# MEASUREMENT
# Mean over the preceding span at each sample (trapezoid), for the gate bias under its
# even-order ripple.
proc bench::running_mean {times values span} {
    set result {}
    set area 0.0
    set first 0
    set areas [list 0.0]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend areas $area
    }
    foreach t $times area $areas value $values {
        while {[lindex $times $first] < $t - $span} {incr first}
        set width [expr {$t - [lindex $times $first]}]
        if {$width <= 0} {
            lappend result $value
        } else {
            lappend result [expr {($area - [lindex $areas $first]) / $width}]
        }
    }
    return $result
}

# Figures of one transient as a dict. A figure that the run cannot give (no oscillation,
# gates not settled) is left out, and measure::figure prints it as none.
proc bench::measure_run {label wave} {
    variable edge
    variable stop
    variable tolerance
    variable tail
    variable segments
    set data [measure::read_wrdata $wave]
    set time [dict get $data time]
    set vd [dict get $data vd]
    set tune [lindex [dict get $data v(tune)] end]
    set result [dict create]

    # gate bias: the common mode of each segment pair over the last ns, settled against
    # its last 5 ns
    set settle 0.0
    for {set index 0} {$index < $segments} {incr index} {
        set time_$index [measure::figure $label.settle${index}_ns {
            expr {1e9 * [gate_settling $data x1 $index $edge $stop $tolerance]}
        } %.1f]
        if {[set time_$index] eq ""} {set settle ""; break}
        set settle [expr {max($settle, [set time_$index])}]
    }
    if {$settle ne ""} {dict set result settle_ns $settle}

    # steady state from the settled gate bias; the turn-on figures cover the whole run
    # after the edge, while the gates still rise from vss under a growing swing
    lassign [gate_peaks $data x1 $tune $edge $stop] body forward reverse
    dict set result turn_on_gate_body_peak_v $body
    dict set result turn_on_tune_gate_peak_v $reverse
    if {$settle ne ""} {
        lassign [gate_peaks $data x1 $tune [expr {$edge + 1e-9 * $settle}] $stop] body forward reverse
        dict set result gate_body_peak_v $body
        dict set result gate_tune_peak_v $forward
        dict set result tune_gate_peak_v $reverse
    }

    set start [expr {$stop - $tail}]
    dict set result core_current_ma [expr {1e3 * [measure::mean $time [dict get $data idd] $start $stop]}]
    set amplitude [measure::figure $label.amplitude_v {measure::amplitude $time $vd $start $stop} %.3f]
    if {$amplitude eq ""} {return $result}
    dict set result amplitude_v $amplitude
    dict set result startup_ns [expr {1e9 * [measure::startup $time $vd $edge $amplitude]}]
    if {$settle eq ""} {return $result}
    set from [expr {$edge + 1e-9 * $settle}]
    set frequency [measure::figure $label.freq_mhz {
        expr {1e-6 * [measure::frequency $time $vd $from $stop]}
    } %.1f]
    if {$frequency ne ""} {dict set result freq_mhz $frequency}
    return $result
}

# Settling time after edge of segment index's gate bias in instance: the common mode of
# its two gates over a 1 ns running mean, against its mean over the last 5 ns.
proc bench::gate_settling {data instance index edge stop tolerance} {
    set time [dict get $data time]
    set common {}
    foreach p [dict get $data v($instance.gp$index)] n [dict get $data v($instance.gn$index)] {
        lappend common [expr {0.5 * ($p + $n)}]
    }
    set common [running_mean $time $common 1e-9]
    set final [measure::mean $time $common [expr {$stop - 5e-9}] $stop]
    return [measure::settling $time $common $final $tolerance $edge]
}

# Each gate of instance over [from, to], as gate name -> {body forward reverse}: the gate above
# body (vss at 0 V) and above the channel (tune), and tune above the gate, where only the
# gate's overlap of source and drain sees the field.
proc bench::gate_peaks_each {data instance tune from to} {
    variable segments
    set time [dict get $data time]
    set peaks [dict create]
    for {set index 0} {$index < $segments} {incr index} {
        foreach side {gp gn} {
            set vector v($instance.$side$index)
            if {![dict exists $data $vector]} {
                error "the waveform holds no $vector"
            }
            set gate [dict get $data $vector]
            set high [measure::peak $time $gate $from $to]
            set low [measure::trough $time $gate $from $to]
            dict set peaks $side$index [list $high [expr {$high - $tune}] [expr {$tune - $low}]]
        }
    }
    return $peaks
}

# The worst of every gate's peaks, as {body forward reverse}.
proc bench::gate_peaks {data instance tune from to} {
    worst_peaks [gate_peaks_each $data $instance $tune $from $to]
}

proc bench::worst_peaks {peaks} {
    if {![dict size $peaks]} {
        error "no gate peaks"
    }
    set worst {}
    dict for {gate figures} $peaks {
        if {![llength $worst]} {
            set worst $figures
            continue
        }
        set worst [lmap a $worst b $figures {expr {max($a, $b)}}]
    }
    return $worst
}

# The largest single figure of gate_peaks_each, as {volts gate kind} with the kind named as
# the figures are printed, and how many gates have a figure above the rating. The first gate
# in order keeps a tie.
proc bench::gate_stress {peaks rating} {
    if {![dict size $peaks]} {
        error "no gate peaks"
    }
    set worst ""
    set over 0
    dict for {gate figures} $peaks {
        foreach value $figures kind {gate_body gate_tune tune_gate} {
            if {$worst eq "" || $value > [lindex $worst 0]} {
                set worst [list $value $gate $kind]
            }
        }
        if {[tcl::mathfunc::max {*}$figures] > $rating} {incr over}
    }
    return [list {*}$worst $over]
}

# RUN
proc bench::run {corner_name folder tunes {specification ""}} {
    variable root
    variable segments
    variable rating
    if {$specification eq ""} {
        set specification [file join $root signoff vco.limits.toml]
    }
    set corners [corners::read $specification]
    if {![dict exists $corners $corner_name]} {
        error "no corner $corner_name in $specification"
    }
    set corner [dict get $corners $corner_name]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    lassign [core_netlist [file join $root build schematic vco_core.spice] [expr {2 * $segments}]] text ports
    set core [file join [file normalize $folder] vco_core_rs.spice]
    set channel [open $core w]
    puts -nonewline $channel $text
    close $channel

    set curve {}
    foreach tune $tunes {
        set label [format %s.tune%.2f $corner_name $tune]
        set deck [file join $folder $label.sp]
        set wave [file join [file normalize $folder] $label.txt]
        set channel [open $deck w]
        puts -nonewline $channel [deck $corner $tune $core $ports $wave]
        close $channel
        file delete $wave
        # ngspice -b can return 1 after a good run with warnings; the wave file decides
        set here [pwd]
        cd $folder
        catch {exec env PDK=ihp-sg13g2 ngspice -b $label.sp < /dev/null > $label.log 2>@1}
        cd $here
        if {![file exists $wave]} {
            error "$label: ngspice wrote no waveform (see $folder/$label.log)"
        }
        set figures [measure_run $label $wave]
        file delete $wave
        foreach key {core_current_ma startup_ns settle_ns gate_tune_peak_v gate_body_peak_v tune_gate_peak_v turn_on_gate_body_peak_v turn_on_tune_gate_peak_v} {
            if {[dict exists $figures $key]} {
                puts [format "%s.%s = %.4g" $label $key [dict get $figures $key]]
            }
        }
        dict set curve $tune $figures
    }
    return [summary $corner_name $curve]
}

proc bench::summary {corner_name curve} {
    variable rating
    set tunes {}
    set freqs {}
    dict for {tune figures} $curve {
        if {[dict exists $figures freq_mhz]} {
            lappend tunes $tune
            lappend freqs [dict get $figures freq_mhz]
        }
    }
    set label $corner_name
    if {[llength $freqs] == [dict size $curve] && [llength $freqs] >= 2} {
        puts [format "%s.band_bottom_mhz = %.1f" $label [tcl::mathfunc::min {*}$freqs]]
        puts [format "%s.band_top_mhz = %.1f" $label [tcl::mathfunc::max {*}$freqs]]
        puts [format "%s.band_margin_mhz = %.1f" $label [measure::band_margin $freqs 1800 1900]]
        if {![catch {measure::band_gains $tunes $freqs 1800 1900} gains]} {
            puts [format "%s.gain_max_mhz_per_v = %.0f" $label [dict get $gains max]]
            puts [format "%s.gain_min_mhz_per_v = %.0f" $label [dict get $gains min]]
            puts [format "%s.gain_spread = %.2f" $label [dict get $gains spread]]
        } else {
            puts "$label.gain_spread = none ($gains)"
        }
    } elseif {[dict size $curve] < 2} {
        puts "$label.band_margin_mhz = none (the band needs at least two tuning points)"
    } else {
        puts "$label.band_margin_mhz = none (a tuning point gave no frequency)"
    }
    foreach key {core_current_ma startup_ns settle_ns gate_tune_peak_v gate_body_peak_v tune_gate_peak_v turn_on_gate_body_peak_v turn_on_tune_gate_peak_v} {
        set values {}
        dict for {tune figures} $curve {
            if {[dict exists $figures $key]} {lappend values [dict get $figures $key]}
        }
        if {[llength $values] == [dict size $curve]} {
            puts [format "%s.worst_%s = %.4g" $label $key [tcl::mathfunc::max {*}$values]]
        } else {
            puts "$label.worst_$key = none (missing at some tuning point)"
        }
    }
    puts "$label.gate_rating_v = $rating"
    return $curve
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set specification ""
    if {[lindex $argv 0] eq "-corners"} {
        set specification [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh bench/vco_core.tcl ?-corners PATH? CORNER FOLDER ?TUNE ...?"
        exit 2
    }
    set tunes [lrange $argv 2 end]
    if {![llength $tunes]} {
        for {set i 0} {$i <= 12} {incr i} {lappend tunes [format %.1f [expr {0.1 * $i}]]}
    }
    bench::run [lindex $argv 0] [lindex $argv 1] $tunes $specification
}
