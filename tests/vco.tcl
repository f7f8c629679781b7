source [file join $root bench vco.tcl]

set vco_cases [file join $root tests cases]
set vco_waves [file join $root build unit vco_waves]

proc vco_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# DEVICE UNDER TEST
# vco_dut.spice holds .subckt vco with eight varactors on their bias resistors, the tail XM4 (drain on ct), a
# pmos diode on pgate, an nmos of the cross pair and the inductor, whose centre tap is ct
set vco_dut_text [vco_read [file join $vco_cases vco_dut.spice]]
set vco_dut_lines [split [vco::dut $vco_dut_text] \n]

test vco-dut-resistors {every varactor gets its series resistor} {
    llength [lsearch -all -glob $vco_dut_lines {Rrs_XMv* *}]
} 8

test vco-dut-probe {the tail drain moves to ct_probe, with the 0 V probe right after it} {
    set at [lsearch -glob $vco_dut_lines {XM4 *}]
    lrange $vco_dut_lines $at $at+1
} {{XM4 ct_probe pgate vddc vddc sg13_lv_pmos w=400u l=0.5u ng=100 m=1} {Vtail ct_probe ct 0}}

test vco-dut-others {the inductor and the other transistors keep their nodes} {
    list [llength [lsearch -all -glob $vco_dut_lines *ct_probe*]] \
        [lsearch -inline -glob $vco_dut_lines {XL1 *}] \
        [lsearch -inline -glob $vco_dut_lines {XM3 *}] \
        [lsearch -inline -glob $vco_dut_lines {XM1 *}]
} {2 {XL1 tankp ct tankn vss inductor3 w=7e-6 s=2.1e-6 d=125e-6 nr_r=4} {XM3 pgate pgate vddc vddc sg13_lv_pmos w=8u l=0.5u ng=2 m=1} {XM1 tankp tankn vss vss sg13_lv_nmos w=120u l=0.13u ng=12 m=1}}

test vco-dut-probe-source {a tail extracted with ct on its source gets the probe there, as the half-tail fault's extraction names it} {
    set lines [split [vco::dut [regsub -line {^XM4 ct pgate vddc } $vco_dut_text {XM4 vddc pgate ct }]] \n]
    set at [lsearch -glob $lines {XM4 *}]
    lrange $lines $at $at+1
} {{XM4 vddc pgate ct_probe vddc sg13_lv_pmos w=400u l=0.5u ng=100 m=1} {Vtail ct_probe ct 0}}

test vco-dut-two-tails-both-ends {one tail with ct on its drain and one with ct on its source fail} -body {
    vco::dut [regsub -line {^\.ends$} $vco_dut_text \
        "XM5 vddc pgate ct vddc sg13_lv_pmos w=400u l=0.5u ng=100 m=1\n.ends"]
} -returnCodes error -match glob -result {*holds 2 sg13_lv_pmos with ct on its drain or source, the bench expects 1}

test vco-dut-no-tail {no sg13_lv_pmos on ct fails} -body {
    vco::dut [regsub -line {^XM4 ct } $vco_dut_text {XM4 tail }]
} -returnCodes error -match glob -result {*holds 0 sg13_lv_pmos with ct on its drain or source, the bench expects 1}

test vco-dut-two-tails {two sg13_lv_pmos on ct fail} -body {
    vco::dut [regsub -line {^\.ends$} $vco_dut_text \
        "XM5 ct pgate vddc vddc sg13_lv_pmos w=400u l=0.5u ng=100 m=1\n.ends"]
} -returnCodes error -match glob -result {*holds 2 sg13_lv_pmos with ct on its drain or source, the bench expects 1}

test vco-dut-six {six varactors fail} -body {
    vco::dut [regsub -all -line {^XMv[pn]3 .*\n} $vco_dut_text {}]
} -returnCodes error -result {the netlist holds 6 varactors, the bench expects 8}

test vco-dut-nine {nine varactors fail} -body {
    vco::dut [regsub -line {^\.ends$} $vco_dut_text \
        "XMvx4 tune gx4 tune vss sg13_lv_nmos w=60u l=0.5u ng=24 m=1\nXRbx4 gx4 tap0 vss rppd w=0.5e-6 l=1.5e-6 m=1 b=0\n.ends"]
} -returnCodes error -result {the netlist holds 9 varactors, the bench expects 8}

test vco-dut-seven {a copy with one varactor deleted fails} -body {
    vco::dut [regsub -line {^XMvn2 .*\n} $vco_dut_text {}]
} -returnCodes error -result {the netlist holds 7 varactors, the bench expects 8}

# an extraction keeps the tied-off dummies of rows and arrays, with drain and source on one
# rail and the gate tied to it; the varactor array's dummies sit on tune
test vco-dut-dummies {tied-off dummies on vss, vddc and tune are not varactors} {
    set text [regsub -line {^\.ends$} $vco_dut_text [join {
        "X20 vss vss vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u"
        "X21 vddc vddc vddc vddc sg13_lv_pmos w=4u l=0.5u"
        "X22 tune tune tune vss sg13_lv_nmos w=40u l=0.5u ng=16"
        ".ends"} \n]]
    llength [lsearch -all -glob [split [vco::dut $text] \n] {Rrs_*}]
} 8

test vco-dut-empty {an empty netlist fails} -body {
    vco::dut ""
} -returnCodes error -result {the netlist holds 0 varactors, the bench expects 8}

# INSTANCE PATHS
# vco_dut.spice is flat; vco_hier.spice holds the varactors in Xtank and the tail in Xpair
# inside Xcore
test vco-paths-flat {a flat netlist gives xdut for the gates and the tail} {
    vco::paths $vco_dut_text
} {xdut xdut}

set vco_hier_text [vco_read [file join $vco_cases vco_hier.spice]]

test vco-paths-hierarchy {the gates and the tail are found in their subcells at any depth} {
    vco::paths $vco_hier_text
} {xdut.xtank xdut.xcore.xpair}

test vco-paths-source {the tail is found with ct on its source} {
    vco::paths [regsub -line {^XM4 ct pgate vddc } $vco_hier_text {XM4 vddc pgate ct }]
} {xdut.xtank xdut.xcore.xpair}

test vco-paths-no-vco {a netlist without .subckt vco fails} -body {
    vco::paths [regsub {\.subckt vco } $vco_hier_text {.subckt other }]
} -returnCodes error -result {the netlist holds no .subckt vco}

test vco-paths-no-gates {a netlist without the gate net gp0 fails} -body {
    vco::paths [string map {gp0 gx0} $vco_hier_text]
} -returnCodes error -result {the netlist holds no gate net gp0}

test vco-paths-no-tail {a netlist without a PMOS on ct fails} -body {
    vco::paths [regsub -line {^XM4 ct } $vco_hier_text {XM4 cx }]
} -returnCodes error -result {the netlist holds no sg13_lv_pmos with ct on its drain or source}

test vco-paths-not-instantiated {a subcell that the vco never instantiates gives no path and fails} -body {
    vco::paths [regsub -line {^Xcore .*$} $vco_hier_text {}]
} -returnCodes error -match glob -result {*no instance path*}

# TESTBENCH LINES
# vco_tb.spice is laid out as xschem netlists xschem/tb/vco_tb.sch, with a short copy of the
# cell after the testbench
# vco_tb_no_dut.spice is the same with Xdut an instance of vco_core
set vco_tb_lines [list \
    {Xdut vddc vddb 0 tune en iref outp outn vco} \
    {Vvddc vddc 0 {vdd}} \
    {Vvddb vddb 0 {vdd}} \
    {Vtune tune 0 {tune}} \
    {Ven en 0 pulse(0 {vdd} 1n 0.1n 0.1n 1 2)} \
    {Ikick xdut.tankp xdut.tankn pulse(0 {kick} {kick_time} 10p 10p 0.1n 1)} \
    {Ltp tee outp 100n m=1} \
    {Rtp padp 0 50 m=1}]

test vco-tb-lines {only the element lines of the testbench} {
    vco::testbench_lines [file join $vco_cases vco_tb.spice]
} $vco_tb_lines

test vco-tb-no-dut {a testbench without Xdut of vco fails} -body {
    vco::testbench_lines [file join $vco_cases vco_tb_no_dut.spice]
} -returnCodes error -match glob -result {*holds no instance Xdut of vco}

test vco-tb-missing {a missing testbench netlist fails} -body {
    vco::testbench_lines [file join $vco_cases vco_tb_missing.spice]
} -returnCodes error -match glob -result {cannot read the testbench netlist *}

# DECK
set vco_deck [split [vco::deck "vco bench, typical, tune 1.2 V" header.lib dut.spice $vco_tb_lines \
    1.2 3.2e-9 75e-9 wave.txt {vd vo idd}] \n]

test vco-deck-threads {one thread, set inside the control block} {
    set at [lsearch -exact $vco_deck "set num_threads=1"]
    expr {$at > [lsearch -exact $vco_deck .control] && $at < [lsearch -exact $vco_deck .endc]}
} 1

foreach {name line} {
    title   "* vco bench, typical, tune 1.2 V"
    header  ".include header.lib"
    dut     ".include dut.spice"
    tran    "tran 5e-12 75e-9 0 5e-12"
    wrdata  "wrdata wave.txt vd vo idd"
} {
    test vco-deck-$name "the deck holds '$line'" {
        expr {$line in $vco_deck}
    } 1
}

test vco-deck-param {tune, kick and kick time as parameters} {
    set line [lsearch -inline -glob $vco_deck ".param *"]
    if {![regexp {^\.param tune = (\S+) kick = (\S+) kick_time = (\S+)$} $line -> tune kick time]} {
        error "no parameter line in the deck: '$line'"
    }
    lmap value [list $tune $kick $time] {format %g $value}
} {1.2 1e-06 3.2e-09}

test vco-deck-testbench {the testbench lines follow the parameters in order} {
    set at [lsearch -glob $vco_deck ".param *"]
    expr {[lrange $vco_deck $at+1 $at+[llength $vco_tb_lines]] eq $vco_tb_lines}
} 1

# The kick charge is its amplitude times the pulse width plus half of each edge. At 1 uA for
# 0.11 ns it moves a 1.7 pF differential tank by 0.065 mV.
test vco-deck-kick {the kick moves the tank by at most 0.1 mV} {
    regexp {kick = (\S+)} [lsearch -inline -glob $vco_deck ".param *"] -> kick
    set line [lsearch -inline -glob $vco_deck "Ikick *"]
    if {![regexp {^Ikick \S+ \S+ pulse\((.*)\)$} $line -> fields]} {
        error "no kick in the deck: '$line'"
    }
    lassign $fields low - - rise fall width
    lassign [lmap field [list $low $rise $fall $width] {varactor::value $field}] low rise fall width
    set charge [expr {([varactor::value $kick] - $low) * ($width + 0.5 * ($rise + $fall))}]
    expr {$charge / 1.7e-12 <= 0.1e-3}
} 1

# REPORT
test vco-report-value {a figure prints in its format and returns unrounded} {
    set printed [bench_printed {set value [vco::report tune0.freq_mhz {expr {1850.1234}} %.1f]}]
    list $printed $value
} [list "tune0.freq_mhz = 1850.1\n" 1850.1234]

foreach kind {NOSTART UNSETTLED} {
    test vco-report-[string tolower $kind] "MEASURE $kind prints a note and returns nothing" {
        set printed [bench_printed {
            set value [vco::report tune0.settle_ns [list throw [list MEASURE $kind] "gone"]]
        }]
        list $printed $value
    } [list "note: no tune0.settle_ns: gone\n" ""]
}

foreach {name code} {input {MEASURE INPUT} plain NONE} {
    test vco-report-error-$name "an error coded '$code' goes to the caller and prints nothing" {
        set printed [bench_printed {
            set status [catch {vco::report tune0.settle_ns {error "bad row" "" $code}} message options]
        }]
        list $printed $status $message [dict get $options -errorcode]
    } [list "" 1 "bad row" $code]
}

# WAVEFORMS
# 75 ns at 5 ps in the wrdata layout of vco::run. The tank and the pads swing at 1.85 GHz
# from 5 ns. Each gate common mode rises to 0.6 V less its step with tau 5 ns from the 1 ns
# edge, and the pair carries half of vd in antiphase. v(outp) holds the second and third
# harmonics at the given levels. A 2 mA surge in idd and a 50 % overshoot in vo, both with
# tau 2 ns, end well before the last 10 ns and must not reach the figures. The ring case
# has a 10 mV ring in vd that decays with tau 3 ns from the edge, and pads that are flat but
# for a 1 uV ripple.
proc vco_wave {path args} {
    set shape [dict merge {steps {0.4 0.4 0.4 0.4} levels {-25 -30} ring 0} $args]
    dict with shape {}
    set omega [expr {2 * acos(-1) * 1.85e9}]
    lassign [lmap level $levels {expr {0.15 * 10 ** ($level / 20.0)}}] second third
    set names {time vd vo idd iddb itail ibuf v(outp)}
    for {set index 0} {$index < 4} {incr index} {
        lappend names v(xdut.gp$index) v(xdut.gn$index)
    }

    set lines [list [join $names]]
    for {set k 0} {$k <= 15000} {incr k} {
        set t [expr {$k * 5e-12}]
        set after [expr {max($t - 1e-9, 0.0)}]
        if {$ring} {
            set vd [expr {0.01 * exp(-$after / 3e-9) * sin($omega * $after)}]
            set vo [expr {1e-6 * sin($omega * $t)}]
            set outp [expr {1.2 + $vo}]
        } else {
            set phase [expr {$omega * ($t - 5e-9)}]
            set on [expr {$t >= 5e-9}]
            set vd [expr {$on * 0.4 * sin($phase)}]
            set vo [expr {$on * 0.3 * (1 + 0.5 * exp(-($t - 5e-9) / 2e-9)) * sin($phase)}]
            set outp [expr {1.2 + $on * (0.15 * sin($phase) + $second * sin(2 * $phase)
                + $third * sin(3 * $phase))}]
        }
        set idd [expr {3e-3 + 2e-3 * exp(-$after / 2e-9)}]
        set ibuf [expr {9e-3 + 1e-3 * cos(2 * $omega * $t) + 3e-3 * exp(-$after / 2e-9)}]
        set row [list $t $vd $vo $idd 1e-3 2.5e-3 $ibuf $outp]
        foreach step $steps {
            set common [expr {0.6 - $step * exp(-$after / 5e-9)}]
            lappend row [expr {$common + 0.5 * $vd}] [expr {$common - 0.5 * $vd}]
        }
        lappend lines [join [lmap value $row {format %.9e $value}]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Waveforms, figures and printed text of one case, measured once.
proc vco_measured {name label tune args} {
    global vco_waves vco_results
    if {![info exists vco_results($name)]} {
        file mkdir $vco_waves
        set path [file join $vco_waves $name.txt]
        vco_wave $path {*}$args
        set data [measure::read_wrdata $path]
        set text [bench_printed {set figures [vco::measure_tune $label $data $tune]}]
        set vco_results($name) [list $figures $text $data]
    }
    return $vco_results($name)
}

# steady: segment 0 has the largest gate step, the second harmonic is the larger
# swapped: segment 3 has the largest gate step, the third harmonic is the larger
set vco_shapes(steady) {tune0 0 steps {0.5 0.4 0.4 0.4} levels {-25 -30}}
set vco_shapes(swapped) {tune1p2 1.2 steps {0.4 0.4 0.4 0.5} levels {-30 -25}}

# The pads swing 0.6 Vpp and the tank 0.4 V. |vd| reaches 0.9 of 0.4 V
# asin(0.9) / (2 pi 1.85 GHz) = 96.3 ps after 5 ns, 4.096 ns after the edge. The 0.5 V gate
# step falls to 5 mV in tau ln(0.5 / 0.005) = 23.03 ns, and the 1 ns running mean delays that
# by tau ln((e^0.2 - 1) / 0.2) = 0.51 ns, so 23.53 ns. The 0.4 V steps would give 22.42 ns.
foreach {name hd2 hd3} {steady -25 -30 swapped -30 -25} {
    test vco-tune-$name "the figures of a steady oscillation against hand values ($name case)" {
        set figures [lindex [vco_measured $name {*}$vco_shapes($name)] 0]
        lmap {key expected tolerance} [list pad_swing_vpp 0.6 1e-3 core_current_ma 3.0 1e-9 buffer_current_ma 9.0 1e-3 \
                tank_amplitude_v 0.4 1e-3 freq_mhz 1850 0.1 hd2_dbc $hd2 0.3 hd3_dbc $hd3 0.3 \
                startup_ns 4.096 0.005 settle_ns 23.53 0.5] {
            bench_near [dict get $figures $key] $expected $tolerance
        }
    } {1 1 1 1 1 1 1 1 1}
}

# Every gate reaches 0.6 V plus half of 0.4 V, 0.8 V, once its step has died away. Before
# 5 ns vd is zero and the common mode rises, so each gate is lowest at the 1 ns edge, 0.6 V
# less its step. The 0.5 V step leaves 0.1 V there, on gp and gn alike, and gp comes first.
# At tune 0 the eight gates peak within sampling error of each other, so any gate may hold
# the steady case's largest figure.
foreach {name tune forward reverse worst} {steady 0 0.8 -0.1 {0.8 * gate_body} swapped 1.2 -0.4 1.1 {1.1 gp3 tune_gate}} {
    test vco-tune-gates-$name "the gate peaks of a steady oscillation against hand values ($name case)" {
        set figures [lindex [vco_measured $name {*}$vco_shapes($name)] 0]
        set near [lmap {key expected} [list gate_body_peak_v 0.8 gate_tune_peak_v $forward \
                tune_gate_peak_v $reverse] {
            bench_near [dict get $figures $key] $expected 1e-3
        }]
        lassign [dict get $figures gate_peak] value gate kind
        list {*}$near [bench_near $value [lindex $worst 0] 1e-3] \
            [string match [lrange $worst 1 end] "$gate $kind"] [dict get $figures gate_peaks_over]
    } {1 1 1 1 1 0}
}

# The gate peaks of one run as printed: three for each gate, then the worst of each kind.
proc vco_gate_keys {label} {
    set keys {}
    foreach index {0 1 2 3} {
        foreach side {gp gn} {
            lappend keys $label.$side${index}_body_peak_v $label.$side${index}_tune_peak_v \
                $label.tune_$side${index}_peak_v
        }
    }
    lappend keys $label.gate_body_peak_v $label.gate_tune_peak_v $label.tune_gate_peak_v
    return $keys
}

test vco-tune-printed {a steady oscillation prints every figure with its label and no note} {
    set text [lindex [vco_measured steady {*}$vco_shapes(steady)] 1]
    list [lsort [dict keys [bench_figures $text]]] [regexp {note:} $text]
} [list [lsort [concat {tune0.buffer_current_ma tune0.core_current_ma tune0.freq_mhz tune0.pad_hd2_dbc tune0.pad_hd3_dbc
    tune0.pad_swing_vpp tune0.settle_ns tune0.startup_ns tune0.tank_amplitude_v} [vco_gate_keys tune0]]] 0]

test vco-tune-nostart {a run that never starts prints its pad swing and a note for the amplitude} {
    lassign [vco_measured ring tune0 0 ring 1] figures text
    list [lmap key {freq_mhz startup_ns hd2_dbc hd3_dbc tank_amplitude_v} {dict get $figures $key}] \
        [regexp -line {^note: no tune0\.tank_amplitude_v: amplitude } $text] \
        [bench_near [dict get [bench_figures $text] tune0.pad_swing_vpp] 2e-6 2e-9] \
        [regexp {freq|startup|hd2|hd3} $text]
} {{{} {} {} {} {}} 1 1 0}

test vco-tune-dead-pad {a live tank with flat pads gives notes for both harmonics} {
    set data [lindex [vco_measured steady {*}$vco_shapes(steady)] 2]
    dict set data v(outp) [lrepeat [llength [dict get $data time]] 1.2]
    set text [bench_printed {set figures [vco::measure_tune tune0 $data 0]}]
    list [dict get $figures hd2_dbc] [dict get $figures hd3_dbc] \
        [regexp -all -line {^note: no tune0\.pad_hd[23]_dbc: fundamental } $text] \
        [bench_near [dict get $figures freq_mhz] 1850 0.1]
} {{} {} 2 1}

test vco-tune-missing-vector {waveforms without v(outp) fail} -body {
    set data [lindex [vco_measured steady {*}$vco_shapes(steady)] 2]
    bench_printed {vco::measure_tune tune0 [dict remove $data v(outp)] 0}
} -returnCodes error -match glob -result {*v(outp)*}

test vco-tune-missing-buffer {waveforms without ibuf fail} -body {
    set data [lindex [vco_measured steady {*}$vco_shapes(steady)] 2]
    bench_printed {vco::measure_tune tune0 [dict remove $data ibuf] 0}
} -returnCodes error -match glob -result {*ibuf*}

test vco-tune-missing-gate {a waveform without v(xdut.gn2) fails and names it} -body {
    set data [lindex [vco_measured steady {*}$vco_shapes(steady)] 2]
    bench_printed {vco::measure_tune tune0 [dict remove $data v(xdut.gn2)] 0}
} -returnCodes error -match glob -result {*v(xdut.gn2)*}

file delete -force $vco_waves

# GATE OXIDE
# vco_gate_garbled.txt is vco_gate_tune1p2.txt with two fields of its 20 ns row run together
test vco-gate-garbled {a wrdata file with a garbled row fails when read} -body {
    measure::read_wrdata [file join $vco_cases vco_gate_garbled.txt]
} -returnCodes error -match glob -result {*vco_gate_garbled.txt: data row 7 has 8 fields, the header 9}

# vco_gate_tune1p2.txt holds the eight gates from 0 to 75 ns at tune 1.2 V. Read by eye,
# the largest value is 1.0467 V on gp3 at 45 ns and the lowest -0.1382 V on gn0 at 5 ns.
# So gp3 stands 1.0467 V above body and -0.1533 V above tune, and tune stands 1.3382 V
# above gn0, which is the largest figure and the only one above the rating.
set vco_gate_text [bench_printed {
    set vco_gate_figures [vco::oxide tune1p2 \
        [measure::read_wrdata [file join $vco_cases vco_gate_tune1p2.txt]] 1.2]
}]

test vco-gate-hand-worst {the largest figure is tune above gn0, and the worst of each kind} {
    set printed [bench_figures $vco_gate_text]
    lassign [dict get $vco_gate_figures gate_peak] value gate kind
    list $gate $kind [bench_near $value 1.3382 1e-4] [dict get $vco_gate_figures gate_peaks_over] \
        [expr {[dict get $printed tune1p2.gate_body_peak_v] == [dict get $printed tune1p2.gp3_body_peak_v]}] \
        [expr {[dict get $printed tune1p2.gate_tune_peak_v] == [dict get $printed tune1p2.gp3_tune_peak_v]}] \
        [expr {[dict get $printed tune1p2.tune_gate_peak_v] == [dict get $printed tune1p2.tune_gn0_peak_v]}]
} {gn0 tune_gate 1 1 1 1 1}

test vco-gate-hand-printed {the printed figures of gp3 and gn0 match the hand values within 0.1 mV} {
    set printed [bench_figures $vco_gate_text]
    lmap {key expected} {tune1p2.gp3_body_peak_v 1.0467 tune1p2.gp3_tune_peak_v -0.1533
            tune1p2.tune_gn0_peak_v 1.3382} {
        bench_near [dict get $printed $key] $expected 1e-4
    }
} {1 1 1}

# SUMMARY
# Both ends as measure_tune returns them. The first holds the worse value of every figure
# that the summary picks.
set vco_worse {freq_mhz 1790.0 core_current_ma 3.4 buffer_current_ma 11.2 pad_swing_vpp 0.55 startup_ns 6.3 hd2_dbc -27.5 hd3_dbc -29.5
    gate_body_peak_v 1.08 gate_tune_peak_v 0.62 tune_gate_peak_v 1.34 gate_peak {1.34 gn3 tune_gate} gate_peaks_over 1}
set vco_better {freq_mhz 1930.0 core_current_ma 2.9 buffer_current_ma 10.8 pad_swing_vpp 0.71 startup_ns 4.8 hd2_dbc -33.0 hd3_dbc -36.0
    gate_body_peak_v 0.91 gate_tune_peak_v 0.45 tune_gate_peak_v 1.02 gate_peak {1.02 gp0 tune_gate} gate_peaks_over 0}

proc vco_summary {tune0 tune1p2} {
    bench_printed {vco::summary [dict create tune0 $tune0 tune1p2 $tune1p2]}
}

# bottom: 1790 to 1930 MHz, 10 MHz below the band and 30 MHz above
# top: 1770 to 1915 MHz, 30 MHz below the band and 15 MHz above
foreach {name bottom top expected} {bottom 1790 1930 10.0 top 1770 1915 15.0} {
    test vco-summary-band-$name "band margin limited at the $name" {
        set figures [bench_figures [vco_summary [dict replace $vco_worse freq_mhz $bottom] \
            [dict replace $vco_better freq_mhz $top]]]
        lmap key {freq_bottom_mhz freq_top_mhz band_margin_mhz} {dict get $figures $key}
    } [list $bottom.0 $top.0 $expected]
}

foreach {name tune0 tune1p2} [list tune0 $vco_worse $vco_better tune1p2 $vco_better $vco_worse] {
    test vco-summary-worst-$name "the worse end is $name" {
        set figures [bench_figures [vco_summary $tune0 $tune1p2]]
        lmap key {core_current_ma buffer_current_ma pad_swing_vpp startup_ns hd2_dbc hd3_dbc gate_body_peak_v
                gate_tune_peak_v tune_gate_peak_v gate_peak_v gate_peaks_over_rating} {dict get $figures $key}
    } {3.4 11.2 0.55 6.3 -27.5 -29.5 1.0800 0.6200 1.3400 1.3400 1}
}

# The largest gate figure is named with its end, gate and kind, whichever end holds it, and
# the gates above the rating add up over both ends.
foreach {name tune0 tune1p2 expected} {
    tune0   {{1.34 gn3 tune_gate} 2} {{1.33 gp0 gate_body} 1} {1.3400 {tune_gate_peak_v of tune0.gn3} 3}
    tune1p2 {{1.33 gn3 tune_gate} 1} {{1.34 gp0 gate_body} 2} {1.3400 {gate_body_peak_v of tune1p2.gp0} 3}
} {
    test vco-summary-gate-$name "the largest gate figure and the count above the rating ($name case)" {
        set ends [dict create tune0 $vco_better tune1p2 $vco_better]
        foreach end {tune0 tune1p2} {
            lassign [set $end] peak over
            dict set ends $end gate_peak $peak
            dict set ends $end gate_peaks_over $over
        }
        set text [bench_printed {vco::summary $ends}]
        set figures [bench_figures $text]
        regexp -line {^note: the largest gate figure is (.*), against a rating of 1.32 V$} $text -> named
        list [dict get $figures gate_peak_v] $named [dict get $figures gate_peaks_over_rating]
    } $expected
}

foreach end {tune0 tune1p2} {
    test vco-summary-no-freq-$end "no frequency at $end gives a note and no band margin" {
        set ends [dict create tune0 $vco_worse tune1p2 $vco_better]
        dict set ends $end freq_mhz ""
        set text [bench_printed {vco::summary $ends}]
        list [regexp -line {^note: no band_margin_mhz, } $text] [regexp {(freq_bottom|freq_top|band_margin)_mhz =} $text]
    } {1 0}
}

test vco-summary-no-startup {no startup at one end gives a note and the other figures} {
    set text [vco_summary [dict replace $vco_worse startup_ns ""] $vco_better]
    list [regexp -line {^note: no startup_ns at one end of the tune range$} $text] \
        [regexp {startup_ns =} $text] [lsort [dict keys [bench_figures $text]]]
} {1 0 {band_margin_mhz buffer_current_ma core_current_ma freq_bottom_mhz freq_top_mhz gate_body_peak_v gate_peak_v gate_peaks_over_rating gate_tune_peak_v hd2_dbc hd3_dbc pad_swing_vpp tune_gate_peak_v}}

test vco-summary-garbled {a frequency that is not a number fails} -body {
    vco_summary [dict replace $vco_worse freq_mhz fast] $vco_better
} -returnCodes error -match glob -result {*"fast"*}

test vco-summary-one-end {an ends dict without tune1p2 fails} -body {
    bench_printed {vco::summary [dict create tune0 $vco_worse]}
} -returnCodes error -match glob -result {*tune1p2*}
