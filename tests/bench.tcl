source [file join $root bench vco_core.tcl]

set bench_cases [file join $root tests cases]
set bench_waves [file join $root build unit bench_waves]
set bench_ports {vddc vss tune en iref tankp tankn}

# The error code of a call, or "no error".
proc bench_errorcode {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return "no error"
}

proc bench_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# What a script prints on stdout. The script runs in the caller, so it can set variables there.
namespace eval bench_capture {
    variable text ""
}

proc bench_capture::transform {command channel args} {
    variable text
    switch -- $command {
        initialize {return {initialize finalize write}}
        write {
            append text [lindex $args 0]
            return ""
        }
    }
}

proc bench_printed {script} {
    set bench_capture::text ""
    chan push stdout bench_capture::transform
    set code [catch {uplevel 1 $script} result options]
    chan pop stdout
    if {$code} {
        return -options $options $result
    }
    return $bench_capture::text
}

# Printed lines of the form "name = value" as a dict.
proc bench_figures {text} {
    set figures [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\S+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    return $figures
}

# CORNERS
set bench_corners [corners::read [file join $root signoff vco.limits.toml]]

test bench-corners-names {the project file holds three corners} {
    dict keys $bench_corners
} {typical slow_hot fast_cold}

foreach {name expected} {
    typical   {tt 1.2 27 typ typ 10.0 1.0}
    slow_hot  {ss 1.08 125 wcs wcs 7.0 0.9}
    fast_cold {ff 1.32 -40 bcs bcs 13.0 1.1}
} {
    test bench-corners-$name "corner $name against the file" {
        lmap key {process vdd temp res cap ind_q bias_scale} {dict get $bench_corners $name $key}
    } $expected
}

# corners_missing.toml is never written
# corners_no_vdd.toml has a corner without vdd
# corners_garbled.toml has the line "temp 27"
# corners_number.toml has "vdd = 1.0.8"
# corners_params.toml has "bias_scale = high" in params
# corners_none.toml has a spec table and no corner
foreach name {missing no_vdd garbled number params none} {
    test bench-corners-refuse-$name "corners_$name.toml is refused" {
        bench_errorcode {corners::read [file join $bench_cases corners_$name.toml]}
    } {CORNERS INPUT}
}

# RUNNING MEAN
# The mean takes any time unit. Whole-number times keep every window edge exact.
test bench-mean-constant {a constant stays constant on uneven steps} {
    lmap mean [bench::running_mean {0 1 1.5 4 5 9 10} {0.7 0.7 0.7 0.7 0.7 0.7 0.7} 5] {
        bench_near $mean 0.7 1e-12
    }
} {1 1 1 1 1 1 1}

test bench-mean-sine {a sine averaged over its period is below 1 % of its amplitude after one period} {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        lappend times $k
        lappend values [expr {0.3 * sin(2 * acos(-1) * $k / 400.0)}]
    }
    set worst 0.0
    foreach t $times mean [bench::running_mean $times $values 400] {
        if {$t >= 400} {set worst [expr {max($worst, abs($mean))}]}
    }
    expr {$worst < 0.01 * 0.3}
} 1

# The sampled step rises between 500 and 501, so its area is that of an ideal step at
# 500.5. At 550, half a span after the step, the mean over 100 is 49.5 / 100 = 0.495.
test bench-mean-step {half a span after a step} {
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        lappend times $k
        lappend values [expr {$k > 500 ? 1.0 : 0.0}]
    }
    bench_near [lindex [bench::running_mean $times $values 100] 550] 0.495 1e-12
} 1

# Where a window starts on a sample, a ramp averages to its value half a span back: 6.5,
# 7.5 and 12.5 at 9, 10 and 15 for a span of 5. An unweighted mean of the samples would
# give 6 at 9.
test bench-mean-uneven {a ramp on uneven steps is weighted by time} {
    set times {0 1 1.5 4 5 9 10 13 15}
    set means [bench::running_mean $times $times 5]
    list [lindex $means 5] [lindex $means 6] [lindex $means 8]
} {6.5 7.5 12.5}

test bench-mean-lengths {unequal lists fail} -body {
    bench::running_mean {0 1 2 3} {0 1 2} 1
} -returnCodes error -match glob -result *

# DECK
# The kick charge is its amplitude times the pulse width plus half of each edge. It is
# taken across a tank capacitance of 1.7 pF differential.
set bench_deck [split [bench::deck [dict get $bench_corners slow_hot] 0.6 core.spice \
    $bench_ports wave.txt] \n]

test bench-deck-threads {one thread, set inside the control block} {
    set at [lsearch -exact $bench_deck "set num_threads=1"]
    expr {$at > [lsearch -exact $bench_deck .control] && $at < [lsearch -exact $bench_deck .endc]}
} 1

foreach line {
    ".lib cornerMOSlv.lib mos_ss"
    ".lib cornerRES.lib res_wcs"
    ".lib cornerCAP.lib cap_wcs"
    ".temp 125"
    ".param ind_q = 7.0 bias_scale = 0.9"
    "Vvdd vddc 0 1.08"
    "Vtune tune 0 0.6"
    "X1 vddc vss tune en iref tankp tankn vco_core"
} {
    test "bench-deck-[lindex $line 0]-[lindex $line end]" "the slow_hot deck holds '$line'" {
        expr {$line in $bench_deck}
    } 1
}

test bench-deck-kick {the kick moves the tank by at most 0.1 mV} {
    set line [lsearch -inline -glob $bench_deck "Ikick *"]
    if {![regexp {^Ikick tankp tankn pulse\((.*)\)$} $line -> fields]} {
        error "no kick in the deck: '$line'"
    }
    lassign [lmap field $fields {varactor::value $field}] low high delay rise fall width
    set charge [expr {($high - $low) * ($width + 0.5 * ($rise + $fall))}]
    expr {$charge / 1.7e-12 <= 0.1e-3}
} 1

test bench-deck-wrdata {the waveform holds vd, idd, tune and the eight gates} {
    lsearch -inline -glob $bench_deck "wrdata *"
} {wrdata wave.txt vd idd v(tune) v(x1.gp0) v(x1.gn0) v(x1.gp1) v(x1.gn1) v(x1.gp2) v(x1.gn2) v(x1.gp3) v(x1.gn3)}

# NETLIST
# bench_core_six.spice holds .subckt vco_core with six varactors
# bench_core_other.spice holds the same as .subckt vco_tank
test bench-netlist-count {six varactors where eight are expected} -body {
    bench::core_netlist [file join $bench_cases bench_core_six.spice] 8
} -returnCodes error -match glob -result {*holds 6 varactors, the bench expects 8}

test bench-netlist-six {six varactors where six are expected give six resistors and the ports} {
    lassign [bench::core_netlist [file join $bench_cases bench_core_six.spice] 6] text ports
    list [llength [regexp -all -line -inline {^Rrs_XMv} $text]] $ports
} [list 6 $bench_ports]

test bench-netlist-other {no vco_core subcircuit} -body {
    bench::core_netlist [file join $bench_cases bench_core_other.spice] 8
} -returnCodes error -match glob -result {*holds no .subckt vco_core}

test bench-netlist-missing {a missing netlist fails} -body {
    bench::core_netlist [file join $bench_cases bench_core_missing.spice] 8
} -returnCodes error -match glob -result *

# WAVEFORMS
# 75 ns at 5 ps in the wrdata layout of the bench. Every gate common mode rises from its
# final value less its step, with tau 5 ns from the 1 ns edge. From 5 ns the tank swings
# at 1.85 GHz and each gate pair carries the ripple in antiphase, with the offset added to
# gp and taken from gn, so the common mode holds neither.
proc bench_wave {path args} {
    set shape [dict merge {finals {0.60 0.62 0.64 0.66} steps {0.4 0.4 0.4 0.5} offset -0.02
        tune 0.3 ripple 0.2 swing 0.5 ring 0 drift {} drop {}} $args]
    dict with shape {}
    set omega [expr {2 * acos(-1) * 1.85e9}]
    set names {time vd idd v(tune)}
    for {set index 0} {$index < 4} {incr index} {
        lappend names v(x1.gp$index) v(x1.gn$index)
    }
    set keep [lmap name $names {expr {$name ne $drop}}]

    set lines [list [join [lmap name $names use $keep {if {$use} {set name} continue}]]]
    for {set k 0} {$k <= 15000} {incr k} {
        set t [expr {$k * 5e-12}]
        set after [expr {max($t - 1e-9, 0.0)}]
        if {$ring} {
            set vd [expr {0.01 * exp(-$after / 3e-9) * sin($omega * $after)}]
            set wave 0.0
        } else {
            set wave [expr {$t < 5e-9 ? 0.0 : sin($omega * ($t - 5e-9))}]
            set vd [expr {$swing * $wave}]
        }
        set row [list $t $vd 2e-3 $tune]
        foreach final $finals step $steps index {0 1 2 3} {
            set common [expr {$final - $step * exp(-$after / 5e-9)}]
            if {[dict exists $drift $index]} {
                set common [expr {$common + [dict get $drift $index] * $t}]
            }
            lappend row [expr {$common + $ripple * $wave + $offset}] \
                [expr {$common - $ripple * $wave - $offset}]
        }
        lappend lines [join [lmap value $row use $keep {if {$use} {format %.9e $value} continue}]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Figures and printed text of one case, measured once.
proc bench_measured {name args} {
    global bench_waves bench_results
    if {![info exists bench_results($name)]} {
        file mkdir $bench_waves
        set path [file join $bench_waves $name.txt]
        bench_wave $path {*}$args
        set text [bench_printed {set figures [bench::measure_run $name $path]}]
        set bench_results($name) [list $figures $text]
    }
    return $bench_results($name)
}

# gn holds the higher peak, in segment 3, which also has the largest step
set bench_shapes(gn) {}
# gp holds the higher peak, in segment 0, which also has the largest step
set bench_shapes(gp) {finals {0.66 0.64 0.62 0.60} steps {0.5 0.4 0.4 0.4} offset 0.02}
# tune at 1.2 V lies above every gate
set bench_shapes(reverse) {tune 1.2}

test bench-run-freq {1.85 GHz within 0.05 %} {
    bench_near [dict get [lindex [bench_measured gn {*}$bench_shapes(gn)] 0] freq_mhz] 1850 0.925
} 1

test bench-run-amplitude {0.5 V within 1 mV} {
    bench_near [dict get [lindex [bench_measured gn {*}$bench_shapes(gn)] 0] amplitude_v] 0.5 1e-3
} 1

test bench-run-current {2 mA} {
    bench_near [dict get [lindex [bench_measured gn {*}$bench_shapes(gn)] 0] core_current_ma] 2.0 1e-9
} 1

# |vd| reaches 0.9 of 0.5 V asin(0.9) / (2 pi 1.85 GHz) = 96.3 ps after 5 ns, 4.096 ns
# after the edge.
test bench-run-startup {startup from the edge} {
    bench_near [dict get [lindex [bench_measured gn {*}$bench_shapes(gn)] 0] startup_ns] 4.096 0.005
} 1

# The largest step of 0.5 V falls to 5 mV in tau ln(0.5 / 0.005) = 23.03 ns. The 1 ns
# running mean of the falling exponential is (e^0.2 - 1) / 0.2 = 1.107 times its value at
# the end of the window, which delays the crossing by tau ln(1.107) = 0.51 ns. The hand
# value is 23.53 ns. The 0.4 V steps would give 22.42 ns.
foreach name {gn gp} {
    test bench-run-settle-$name "settling of the slowest segment ($name case)" {
        bench_near [dict get [lindex [bench_measured $name {*}$bench_shapes($name)] 0] settle_ns] 23.53 0.5
    } 1
}

# The peak is the highest final value plus ripple and offset, 0.66 + 0.2 + 0.02 = 0.88 V.
# Once settled, the trough is the lowest final value less ripple and offset,
# 0.60 - 0.2 - 0.02 = 0.38 V, less what is left of that segment's 0.4 V step when the
# window opens at the settling time, 0.4 e^(-23.53 / 5) = 3.6 mV, so 0.3764 V. With tune
# at 0.3 V the gate rises 0.58 V above tune and tune lies -0.0764 V above the gate; with
# tune at 1.2 V these are -0.32 V and 0.8236 V.
# Over the whole run each common mode is still e^-0.8 of its step low when the ripple
# starts at 5 ns, so the turn-on trough is at the edge, 0.66 - 0.5 - 0.02 = 0.14 V, and
# tune lies 0.16 V (tune 0.3 V) or 1.06 V (tune 1.2 V) above it.
foreach {name gate_tune tune_gate turn_on} {gn 0.58 -0.0764 0.16 gp 0.58 -0.0764 0.16 reverse -0.32 0.8236 1.06} {
    test bench-run-peaks-$name "gate peaks against body and tune ($name case)" {
        set figures [bench_measured $name {*}$bench_shapes($name)]
        lmap {key expected} [list gate_body_peak_v 0.88 gate_tune_peak_v $gate_tune \
                tune_gate_peak_v $tune_gate turn_on_gate_body_peak_v 0.88 \
                turn_on_tune_gate_peak_v $turn_on] {
            bench_near [dict get [lindex $figures 0] $key] $expected 1e-3
        }
    } {1 1 1 1 1}
}

test bench-run-nostart {a 10 mV ring decaying with tau 3 ns gives no oscillation figures} {
    lassign [bench_measured ring ring 1 ripple 0] figures text
    list [lsort [dict keys $figures]] [regexp -line {^ring\.amplitude_v = none \(} $text] \
        [regexp {freq_mhz} $text]
} {{core_current_ma gate_body_peak_v gate_tune_peak_v settle_ns tune_gate_peak_v turn_on_gate_body_peak_v turn_on_tune_gate_peak_v} 1 0}

# Segment 2 drifts up by 4 mV/ns, so its 1 ns mean at 75 ns stays 10 mV above its mean over
# the last 5 ns.
test bench-run-unsettled {gates that drift give no settling time and no frequency} {
    lassign [bench_measured drift drift {2 4e6}] figures text
    list [lsort [dict keys $figures]] [regexp -line {^drift\.settle2_ns = none \(} $text] \
        [regexp {freq_mhz} $text]
} {{amplitude_v core_current_ma startup_ns turn_on_gate_body_peak_v turn_on_tune_gate_peak_v} 1 0}

test bench-run-missing-vector {a waveform without v(x1.gn3) fails} -body {
    bench_measured gone drop v(x1.gn3)
} -returnCodes error -match glob -result *

test bench-run-missing-file {a missing waveform fails} {
    bench_errorcode {bench_printed {bench::measure_run none [file join $bench_waves none.txt]}}
} {MEASURE INPUT}

file delete -force $bench_waves

# GATE STRESS
# Five samples, the first before the window. Every gate holds 0.6 V but where changes gives
# it other samples.
proc bench_gate_data {changes} {
    set data [dict create time {0 1e-9 2e-9 3e-9 4e-9}]
    foreach index {0 1 2 3} {
        foreach side {gp gn} {
            dict set data v(x1.$side$index) {0.6 0.6 0.6 0.6 0.6}
        }
    }
    dict for {gate values} $changes {
        dict set data v(x1.$gate) $values
    }
    return $data
}

# The largest figure, its gate and kind, and the count above the rating, with the volts
# checked against expected.
proc bench_gate_stress {tune changes expected} {
    set peaks [bench::gate_peaks_each [bench_gate_data $changes] x1 $tune 1e-9 4e-9]
    lassign [bench::gate_stress $peaks $bench::rating] value gate kind over
    list [bench_near $value $expected 1e-9] $gate $kind $over
}

# At tune 0.6 V a body peak of 1.3205 V is 0.7205 V above tune, so only the body figure
# can pass the rating. At tune 1.2 V a trough of -0.1205 V puts tune 1.3205 V above the
# gate while the gate itself stays at 0.6 V.
foreach {name tune gate values volts expected} {
    body-over      0.6 gn1 {0.6 0.6 1.3205 0.6 0.6}  1.3205 {1 gn1 gate_body 1}
    body-inside    0.6 gn1 {0.6 0.6 1.3195 0.6 0.6}  1.3195 {1 gn1 gate_body 0}
    reverse-over   1.2 gp2 {0.6 0.6 -0.1205 0.6 0.6} 1.3205 {1 gp2 tune_gate 1}
    reverse-inside 1.2 gp2 {0.6 0.6 -0.1195 0.6 0.6} 1.3195 {1 gp2 tune_gate 0}
} {
    test bench-gate-rating-$name "a $volts V figure against the 1.32 V rating ($name)" {
        bench_gate_stress $tune [list $gate $values] $volts
    } $expected
}

# 1.10 V against 1.05 V, each way round: first gate against last, gp against gn, and the
# trough that sets the reverse figure.
foreach {name tune changes expected} {
    body-first    0.6 {gp0 {0.6 1.10 0.6 0.6 0.6} gn3 {0.6 1.05 0.6 0.6 0.6}} {1 gp0 gate_body 0}
    body-last     0.6 {gp0 {0.6 1.05 0.6 0.6 0.6} gn3 {0.6 1.10 0.6 0.6 0.6}} {1 gn3 gate_body 0}
    body-gp       0.6 {gp2 {0.6 0.6 1.10 0.6 0.6} gn2 {0.6 0.6 1.05 0.6 0.6}} {1 gp2 gate_body 0}
    body-gn       0.6 {gp2 {0.6 0.6 1.05 0.6 0.6} gn2 {0.6 0.6 1.10 0.6 0.6}} {1 gn2 gate_body 0}
    reverse-first 1.2 {gp0 {0.6 0.10 0.6 0.6 0.6} gn3 {0.6 0.15 0.6 0.6 0.6}} {1 gp0 tune_gate 0}
    reverse-last  1.2 {gp0 {0.6 0.15 0.6 0.6 0.6} gn3 {0.6 0.10 0.6 0.6 0.6}} {1 gn3 tune_gate 0}
    reverse-gp    1.2 {gp1 {0.6 0.6 0.6 0.10 0.6} gn1 {0.6 0.6 0.6 0.15 0.6}} {1 gp1 tune_gate 0}
    reverse-gn    1.2 {gp1 {0.6 0.6 0.6 0.15 0.6} gn1 {0.6 0.6 0.6 0.10 0.6}} {1 gn1 tune_gate 0}
} {
    test bench-gate-worst-$name "the largest gate figure on either of two unequal gates ($name)" {
        bench_gate_stress $tune $changes 1.10
    } $expected
}

test bench-gate-before-window {a sample before the window does not count} {
    bench_gate_stress 0.6 {gn0 {1.5 0.6 0.7 0.6 0.6}} 0.7
} {1 gn0 gate_body 0}

# At tune 0 V the gate above body and above tune are the same figure, and one gate over the
# rating counts once; two gates over it count twice.
test bench-gate-count-gates {gates above the rating are counted, not figures} {
    list [lindex [bench_gate_stress 0.0 {gp1 {0.6 0.6 1.3205 0.6 0.6}} 1.3205] 3] \
        [lindex [bench_gate_stress 0.0 {gp1 {0.6 0.6 1.3205 0.6 0.6} gn1 {0.6 1.33 0.6 0.6 0.6}} 1.33] 3]
} {1 2}

test bench-gate-empty {no gate peaks fail} -body {
    bench::gate_stress {} $bench::rating
} -returnCodes error -result {no gate peaks}

# SUMMARY
# bottom: 1785 to 1930 MHz, 15 MHz below the band and 30 MHz above, the current highest at
# the top of the tune range
# top: 1770 to 1908 MHz, 30 MHz below the band and 8 MHz above, the current highest at the
# bottom of the tune range
proc bench_curve {freqs currents} {
    set curve [dict create]
    set index 0
    foreach freq $freqs current $currents {
        dict set curve [format %.1f [expr {0.1 * $index}]] \
            [dict create freq_mhz $freq core_current_ma $current]
        incr index
    }
    return $curve
}

set bench_currents {2.00 2.01 2.02 2.03 2.04 2.05 2.06 2.07 2.08 2.09 2.10 2.11 2.12}
foreach {name freqs currents expected} [list \
    bottom {1785 1796 1808 1821 1835 1849 1862 1875 1888 1900 1911 1921 1930} \
        $bench_currents {1785.0 1930.0 15.0 2.12} \
    top {1770 1779 1789 1800 1812 1825 1838 1851 1864 1876 1888 1899 1908} \
        [lreverse $bench_currents] {1770.0 1908.0 8.0 2.12}] {
    test bench-summary-$name "band margin limited at the $name" {
        set figures [bench_figures [bench_printed {bench::summary vco [bench_curve $freqs $currents]}]]
        lmap key {band_bottom_mhz band_top_mhz band_margin_mhz worst_core_current_ma} {
            dict get $figures vco.$key
        }
    } $expected
}

test bench-summary-gap {one point without a frequency gives no band margin} {
    set curve [bench_curve {1785 1796 1808 1821 1835 1849 1862 1875 1888 1900 1911 1921 1930} \
        $bench_currents]
    dict unset curve 0.6 freq_mhz
    set text [bench_printed {bench::summary vco $curve}]
    list [regexp -line {^vco\.band_margin_mhz = none \(a tuning point gave no frequency\)$} $text] \
        [regexp {band_(bottom|top)} $text]
} {1 0}

test bench-summary-single {one tuning point gives no band margin, two give one} {
    set one [bench_printed {bench::summary vco [bench_curve {1850} {2.00}]}]
    set two [bench_figures [bench_printed {bench::summary vco [bench_curve {1790 1910} {2.00 2.01}]}]]
    list [regexp -line {^vco\.band_margin_mhz = none \(the band needs at least two tuning points\)$} $one] \
        [regexp {band_(bottom|top)} $one] [dict get $two vco.band_margin_mhz]
} {1 0 10.0}

# END TO END
# corners_nostart.toml holds one corner, nostart, with no tail current
test bench-run-ngspice-nostart {a core without tail current prints no frequency or amplitude} {
    if {[catch {exec make -s -C $root build/schematic/vco_core.spice 2>@1} message]} {
        error "cannot build build/schematic/vco_core.spice: $message"
    }
    set folder [file join $root build unit bench_nostart]
    file delete -force $folder
    set text [bench_printed {
        set curve [bench::run nostart $folder 0.6 [file join $bench_cases corners_nostart.toml]]
    }]
    set figures [dict get $curve 0.6]
    list [regexp -line {^nostart\.tune0\.60\.amplitude_v = none \(} $text] \
        [regexp -line {(freq_mhz|amplitude_v) = [-+.0-9]} $text] \
        [lmap key {freq_mhz amplitude_v startup_ns} {dict exists $figures $key}]
} {1 0 {0 0 0}}

# SCHEMATIC
proc bench_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test bench-schematic-vco_core {xschem/vco_core.sch is what its generator writes} {
    file mkdir [file join $root build unit]
    set fresh [file join $root build unit vco_core.sch]
    exec tclsh [file join $root xschem vco_core.tcl] $fresh
    expr {[bench_read $fresh] eq [bench_read [file join $root xschem vco_core.sch]]}
} 1

# xschem/vco.tcl writes the vco's schematic, its subcells and their symbols into a folder
test bench-schematic-vco {every file that xschem/vco.tcl writes equals the committed one} {
    set fresh [file join $root build unit vco_schematics]
    file delete -force $fresh
    file mkdir $fresh
    exec tclsh [file join $root xschem vco.tcl] $fresh
    set names [lsort [lmap path [glob -directory $fresh *] {file tail $path}]]
    list $names [lmap name $names {
        expr {[bench_read [file join $fresh $name]] eq [bench_read [file join $root xschem $name]]}
    }]
} {{analog_pad.sym prim_tank.sym vco.sch vco_bias.sch vco_bias.sym vco_buffer.sch vco_buffer.sym vco_pair.sch vco_pair.sym} {1 1 1 1 1 1 1 1 1}}

# the sizes of xschem/vco_sizes.tcl, as name -> value, read apart from the tests' globals
proc vco_sizes {} {
    set sizes [interp create]
    $sizes eval [list source [file join $::root xschem vco_sizes.tcl]]
    set values [dict create]
    foreach name [$sizes eval {info globals}] {
        if {[$sizes eval [list array exists ::$name]]} continue
        dict set values $name [$sizes eval [list set ::$name]]
    }
    interp delete $sizes
    return $values
}

# vco_buffer's resistors are drawn from layout/resistors_buffer.txt; LVS would also refuse a
# wrong size, but only after the whole layout run
test bench-buffer-resistors {layout/resistors_buffer.txt holds the sizes of xschem/vco_sizes.tcl} {
    set sizes [vco_sizes]
    set expected [dict create \
        rbuf_gate [list 0.5 [dict get $sizes gate_bias]] \
        rbuf_deg [dict get $sizes degeneration] \
        rbuf_top [list 0.5 [lindex [dict get $sizes divider] 0]] \
        rbuf_bottom [list 0.5 [lindex [dict get $sizes divider] 1]]]
    set channel [open [file join $root layout resistors_buffer.txt] r]
    set table [dict create]
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $words]} {dict set table [lindex $words 0] [lrange $words 1 end]}
    }
    close $channel
    lmap name [lsort [dict keys $expected]] {
        expr {[dict exists $table $name]
              && [lmap v [dict get $table $name] {expr {double($v)}}] eq [lmap v [dict get $expected $name] {expr {double($v)}}]}
    }
} {1 1 1 1}

# the tank's layout takes its segments from tank_segments, the schematic from segments
test bench-tank-segments {tank_segments in xschem/vco_sizes.tcl draws the segments of the schematic's sizes} {
    set segments [dict get [vco_sizes] segments]
    set drawn [dict get [vco_sizes] tank_segments]
    set table [beltank::resistor_table [file join $root layout resistors.txt]]
    list [llength $drawn] [lmap schematic $segments layout $drawn {
        lassign $schematic width side length
        lassign $layout fingers drawn_side name
        expr {abs($fingers * 2.5 - $width) < 1e-9 && $side == $drawn_side
              && abs([dict get $table $name l] - $length) < 1e-9}
    }]
} {4 {1 1 1 1}}

# vco_bias draws its ladder as rl0 to rl4 of layout/resistors.txt, the schematic from ladder
test bench-ladder-resistors {rl0 to rl4 in layout/resistors.txt are the ladder of xschem/vco_sizes.tcl} {
    set ladder [dict get [vco_sizes] ladder]
    set table [beltank::resistor_table [file join $root layout resistors.txt]]
    list [llength $ladder] [lmap resistor $ladder index {0 1 2 3 4} {
        lassign $resistor width length
        expr {abs([dict get $table rl$index w] - $width) < 1e-9
              && abs([dict get $table rl$index l] - $length) < 1e-9}
    }]
} {5 {1 1 1 1 1}}
