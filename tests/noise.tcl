source [file join $root bench noise.tcl]

set noise_cases [file join $root tests cases]

proc noise_read {name} {
    set channel [open [file join $::noise_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# The error code of a call, or "accepted".
proc noise_outcome {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return accepted
}

proc noise_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set noise_vco [noise_read noise_vco.spice]
set noise_lines [split $noise_vco \n]

# PAIR AND BROKEN LOOP
test noise-pair {both devices of the pair, found by gate, with drain and source either way round} {
    dict map {gate device} [noise::pair $noise_lines] {
        list [lindex [noise::words [lindex $noise_lines [lindex $device 0]]] 0] [lindex $device 1]
    }
} {tankp {X41 tankn} tankn {X43 tankp}}

test noise-broken {each gate moves to its held node, each copy keeps its gate and takes the DC copy of its other tank end} {
    set lines [split [noise::broken $noise_vco] \n]
    list [lsearch -inline -glob $lines {X41 *}] [lsearch -inline -glob $lines {X43 *}] \
        [lsearch -inline -glob $lines {X41_copy *}] [lsearch -inline -glob $lines {X43_copy *}]
} {{X41 tankn pair_hold_p vss vss sg13_lv_nmos w=120u l=0.13u ng=12} {X43 vss pair_hold_n tankp vss sg13_lv_nmos w=120u l=0.13u ng=12} {X41_copy pair_copy_n tankp vss vss sg13_lv_nmos w=120u l=0.13u ng=12} {X43_copy vss tankn pair_copy_p vss sg13_lv_nmos w=120u l=0.13u ng=12}}

test noise-broken-holds {1 H from each tank node to its held node, 1 F from there to vss, and a unity copy} {
    set lines [split [noise::broken $noise_vco] \n]
    lmap name {Lhold_p Chold_p Ecopy_p Lhold_n Chold_n Ecopy_n} {lsearch -inline -glob $lines "$name *"}
} {{Lhold_p tankp pair_hold_p 1} {Chold_p pair_hold_p vss 1} {Ecopy_p pair_copy_p vss pair_hold_p vss 1} {Lhold_n tankn pair_hold_n 1} {Chold_n pair_hold_n vss 1} {Ecopy_n pair_copy_n vss pair_hold_n vss 1}}

test noise-broken-rest {every other line is kept, and the added lines sit inside the subcircuit} {
    set lines [split [noise::broken $noise_vco] \n]
    list [expr {[llength $lines] - [llength $noise_lines]}] \
        [expr {[lsearch -glob $lines {Ecopy_n *}] < [lsearch -glob $lines {.ends*}]}] \
        [llength [lsearch -all -glob $lines {X4[013] *}]]
} {8 1 3}

test noise-pair-missing {a netlist without the pair's second device fails} -body {
    noise::pair [split [regsub -line {^X43 .*$} $noise_vco {}] \n]
} -returnCodes error -result {the netlist holds 0 sg13_lv_nmos with the gate on tankn and the other tank node on drain or source, the bench expects 1}

test noise-pair-twice {a second device with its gate on tankp fails} -body {
    noise::pair [concat $noise_lines [list "X99 tankn tankp vss vss sg13_lv_nmos w=1u l=0.13u"]]
} -returnCodes error -result {the netlist holds 2 sg13_lv_nmos with the gate on tankp and the other tank node on drain or source, the bench expects 1}

test noise-pair-not-vss {a device whose third end is not vss is no pair device} -body {
    noise::pair [split [regsub -line {^X41 tankn tankp vss} $noise_vco {X41 tankn tankp ct}] \n]
} -returnCodes error -match glob -result {the netlist holds 0 sg13_lv_nmos with the gate on tankp*}

test noise-broken-continued {a pair device continued on the next line is refused} -body {
    noise::broken [regsub -line {^(X41 tankn tankp vss vss sg13_lv_nmos) (w=120u.*)$} $noise_vco "\\1\n+ \\2"]
} -returnCodes error -result {X41 continues on the next line, which this bench does not edit}

test noise-broken-node-taken {a netlist that already holds a held node fails} -body {
    noise::broken "$noise_vco\nR1 pair_hold_p vss 1k"
} -returnCodes error -result {the netlist already holds node pair_hold_p}

# SEGMENT OFFSET
test noise-offset {both bias resistors of segment 2 end on the shifted node, whichever end the tap is} {
    set lines [split [noise::offset_netlist $noise_vco 2 0.02] \n]
    list [lsearch -inline -glob $lines {X48 *}] [lsearch -inline -glob $lines {X49 *}] \
        [lsearch -inline -glob $lines {Voff_2 *}] [lsearch -inline -glob $lines {X20 *}] \
        [expr {[llength $lines] - [llength $noise_lines]}]
} {{X48 tap2_off gp2 vss rppd l=4.6u w=0.5u} {X49 gn2 tap2_off vss rppd l=4.6u w=0.5u} {Voff_2 tap2_off tap2 dc 0.02} {X20 tap2 tap1 vss rppd l=2u w=2u} 1}

test noise-offset-missing {a segment with one bias resistor fails} -body {
    noise::offset_netlist [regsub -line {^X39 .*$} $noise_vco {}] 3 0.02
} -returnCodes error -result {the netlist holds 0 resistors from gp3 to tap3, the bench expects 1}

test noise-offset-garbled {an offset that is no number fails} -body {
    noise::offset_netlist $noise_vco 0 20mV
} -returnCodes error -match glob -result {*'20mV' is not a number}

# LADDER
test noise-ladder {the ladder from vss to the switch, and the switch} {
    noise::ladder $noise_lines 4
} {{X21 X23 X20 X22 X19} X28}

test noise-ladder-no-switch {a ladder without its switch fails} -body {
    noise::ladder [split [regsub -line {^X28 .*$} $noise_vco {}] \n] 4
} -returnCodes error -result {the netlist holds 0 sg13_lv_pmos from top to vddc, the bench expects 1 ladder switch}

test noise-ladder-gap {a ladder without the resistor between tap1 and tap2 fails} -body {
    noise::ladder [split [regsub -line {^X20 .*$} $noise_vco {}] \n] 4
} -returnCodes error -result {the netlist holds 0 resistors for ladder resistor rl2, the bench expects 1}

test noise-op-vectors {operating-point vectors by instance: bias resistors, coupling and varactor, ladder, switch} {
    set vectors [noise::op_vectors $noise_vco xdut]
    list [llength $vectors] [dict get $vectors rbp0] [dict get $vectors ccp3] [dict get $vectors cvn2] \
        [dict get $vectors rl4] [dict get $vectors switch_gds]
} {60 {@n.xdut.x38.nr1[r_dc]} {@c.xdut.x63.c1[capacitance]} {@n.xdut.x52.nsg13_lv_nmos[cgg]} {@n.xdut.x19.nr1[r_dc]} {@n.xdut.x28.nsg13_lv_pmos[gds]}}

test noise-op-no-coupling {a gate without its coupling capacitor fails} -body {
    noise::op_vectors [regsub -line {^X61 .*$} $noise_vco {}] xdut
} -returnCodes error -result {the netlist holds 0 cap_cmim on gn1, the bench expects 1}

# TESTBENCH
test noise-steady-lines {en and the reference current stand at their pulses' high values from the start} {
    noise::steady_lines [list "Ven en 0 pulse(0 {vdd} 1n 0.1n 0.1n 1 2)" \
        "Iref iref 0 pulse(0 {50u * bias_scale} 1n 0.1n 0.1n 1 2)" "Vtune tune 0 {tune}"]
} {{Ven en 0 {vdd}} {Iref iref 0 {50u * bias_scale}} {Vtune tune 0 {tune}}}

test noise-steady-lines-missing {a testbench without the reference current fails} -body {
    noise::steady_lines [vco::testbench_lines [file join $noise_cases vco_tb.spice]]
} -returnCodes error -result {the testbench holds 0 lines of Iref}

test noise-steady-lines-dc {an en that is no pulse fails} -body {
    noise::steady_lines [list "Ven en 0 {vdd}" "Iref iref 0 pulse(0 {50u} 1n 0.1n 0.1n 1 2)"]
} -returnCodes error -result {the testbench's Ven is not a pulse from 0: 'Ven en 0 {vdd}'}

# RAW FILES
test noise-raw {every vector by name, a second flicker share kept under a numbered name} {
    set data [noise::read_raw [file join $noise_cases noise_raw.txt]]
    list [llength [dict keys $data]] [dict get $data frequency] \
        [dict get $data "onoise_n.xdut.x41.nsg13_lv_nmos_flicker 1"] [dict get $data "onoise_n.xdut.xr1.nr1_body 1/f noise"]
} {8 {1.0e+03 1.0e+06 1.0e+09} {0.5e-17 0.3e-20 0.0} {2.0e-18 1.0e-21 1.0e-24}}

test noise-device {a device's flicker sums both flicker shares, and the rest of its total is white} {
    set data [noise::read_raw [file join $noise_cases noise_raw.txt]]
    lassign [noise::device_noise $data n.xdut.x41.nsg13_lv_nmos] totals flicker
    list [lmap value $flicker {format %.3g $value}] [lmap total $totals part $flicker {format %.3g [expr {$total - $part}]}]
} {{3.5e-17 1e-20 0} {5e-18 5e-21 5e-21}}

test noise-device-1f {a resistor's 1/f share counts as flicker} {
    set data [noise::read_raw [file join $noise_cases noise_raw.txt]]
    lindex [noise::device_noise $data n.xdut.xr1.nr1] 1
} {2e-18 1e-21 1e-24}

test noise-device-missing {a device that the output does not hold fails} -body {
    noise::device_noise [noise::read_raw [file join $noise_cases noise_raw.txt]] n.xdut.x43.nsg13_lv_nmos
} -returnCodes error -result {the noise output holds no onoise_n.xdut.x43.nsg13_lv_nmos}

test noise-raw-garbled {a raw file with a garbled value fails} -body {
    noise::read_raw [file join $noise_cases noise_raw_garbled.txt]
} -returnCodes error -match glob -result {*point 1: '0.3e-2O' is not a number}

test noise-raw-short {a raw file that stops inside a point fails} -body {
    noise::read_raw [file join $noise_cases noise_raw_short.txt]
} -returnCodes error -match glob -result {*23 values, 3 points of 8 variables need 27}

test noise-raw-missing {a missing raw file fails} -body {
    noise::read_raw [file join $noise_cases noise_none.txt]
} -returnCodes error -match glob -result {cannot read *noise_none.txt}

# RESONANCE
# A parallel RLC of 260 ohm, 4.066 nH and the C for 1.85 GHz: Q = R / (w0 L) = 5.501,
# exactly the -3 dB width's Q and the phase slope's.
proc noise_rlc {r l f0 start stop points} {
    set pi [expr {acos(-1)}]
    set c [expr {1.0 / ((2 * $pi * $f0) ** 2 * $l)}]
    set freqs {}
    set re {}
    set im {}
    for {set k 0} {$k < $points} {incr k} {
        set f [expr {$start + $k * ($stop - $start) / ($points - 1)}]
        set w [expr {2 * $pi * $f}]
        set b [expr {$w * $c - 1.0 / ($w * $l)}]
        set g [expr {1.0 / $r}]
        lappend freqs $f
        lappend re [expr {$g / ($g ** 2 + $b ** 2)}]
        lappend im [expr {-$b / ($g ** 2 + $b ** 2)}]
    }
    return [list $freqs $re $im]
}

test noise-resonance {f0, Rp and Q of a parallel RLC from its impedance, Q from the phase and from the width} {
    lassign [noise_rlc 260 4.066e-9 1.85e9 1.2e9 2.6e9 1401] freqs re im
    set tank [noise::resonance $freqs $re $im]
    list [format %.1f [expr {1e-6 * [dict get $tank f0]}]] [format %.2f [dict get $tank rp]] \
        [format %.3f [dict get $tank q]] \
        [format %.3f [noise::q_3db $freqs $re $im [dict get $tank f0] [dict get $tank rp]]]
} {1850.0 260.00 5.501 5.501}

test noise-resonance-none {a sweep that stays below resonance fails} -body {
    lassign [noise_rlc 260 4.066e-9 1.85e9 1.2e9 1.8e9 601] freqs re im
    noise::resonance $freqs $re $im
} -returnCodes error -match glob -result {the imaginary part changes sign 0 times*}

test noise-q3db-edge {a sweep that ends inside the -3 dB band gives no width} -body {
    lassign [noise_rlc 260 4.066e-9 1.85e9 1.6e9 1.95e9 351] freqs re im
    noise::q_3db $freqs $re $im 1.85e9 260.0
} -returnCodes error -errorCode {MEASURE NOSTART} -match glob -result {|Z| does not fall to * on the high side*}

# NOISE FACTOR AND CORNER
test noise-factor {4 k T Rp at 300 K and 250 ohm is 4.14e-18 V^2/Hz; twice that is F = 2} {
    format %.4f [noise::factor [expr {2 * 4 * 1.380649e-23 * 300 * 250}] 250 300]
} 2.0000

test noise-factor-garbled {a density that is no number fails} -body {
    noise::factor nan 250 300
} -returnCodes error -match glob -result {*'nan' is not a number}

test noise-corner {1/f against a white floor of a hundredth of it at 1 kHz meets at 100 kHz} {
    set freqs {1e3 1e4 1e5 1e6 1e7}
    set flicker [lmap f $freqs {expr {1e-15 / $f}}]
    format %.4g [noise::corner $freqs $flicker [lrepeat 5 1e-20]]
} 1e+05

test noise-corner-between {a corner between the points is found on the log-log line} {
    set freqs {1e3 1e4 1e5 1e6 1e7}
    format %.4g [noise::corner $freqs [lmap f $freqs {expr {3e-15 / $f}}] [lrepeat 5 1e-20]]
} 3e+05

test noise-corner-swapped {flicker and white given the other way round do not cross from above and fail} -body {
    set freqs {1e3 1e4 1e5 1e6 1e7}
    noise::corner $freqs [lrepeat 5 1e-20] [lmap f $freqs {expr {1e-15 / $f}}]
} -returnCodes error -errorCode {MEASURE NOSTART} -result {the flicker noise lies below the white noise from 1e3 Hz}

test noise-corner-beyond {a corner beyond the sweep fails} -body {
    noise::corner {1e3 1e4} {1e-15 1e-16} {1e-20 1e-20}
} -returnCodes error -errorCode {MEASURE NOSTART} -result {the flicker noise stays above the white noise up to 1e4 Hz}

test noise-corner-short {lists of unequal length fail} -body {
    noise::corner {1e3 1e4} {1e-15} {1e-20 1e-20}
} -returnCodes error -result {2 frequencies for 1 flicker and 2 white values}

# SEARCH
test noise-next-single {one run steps by the nominal slope} {
    format %.4f [noise::next_tune {{0.35 1859e6}}]
} 0.3300

test noise-next-secant {the secant through the two runs nearest the target, in either order} {
    set runs {{0.2 1780e6} {0.3 1830e6} {0.4 1880e6}}
    list [format %.4f [noise::next_tune $runs]] [format %.4f [noise::next_tune [lreverse $runs]]]
} {0.3400 0.3400}

test noise-next-nearest {a far run does not take part; the two nearest do, in either order} {
    set runs {{0.0 1700e6} {0.35 1860e6} {0.33 1851e6}}
    list [format %.4f [noise::next_tune $runs]] [format %.4f [noise::next_tune [lreverse $runs]]]
} {0.3278 0.3278}

test noise-next-falling {a secant that falls gives way to the nominal slope} {
    format %.4f [noise::next_tune {{0.30 1840e6} {0.31 1838e6}}]
} 0.3222

test noise-next-range {the next tune stays inside 0 to 1.2 V} {
    list [noise::next_tune {{0.1 1999e6}}] [noise::next_tune {{1.1 1700e6}}]
} {0.0 1.2}

test noise-next-garbled {a run without its frequency fails} -body {
    noise::next_tune {{0.35}}
} -returnCodes error -result {run '0.35' is not {tune frequency}}

test noise-centre {the run nearest the target, and the slope to the run nearest it in tune, in either order} {
    set runs {{0.35 1860.0e6} {0.3278 1850.5e6} {0.20 1790e6}}
    lmap order [list $runs [lreverse $runs]] {
        lassign [noise::centre_of $order] tune frequency slope
        list $tune $frequency [format %.5g $slope]
    }
} {{0.3278 1850.5e6 4.2793e+08} {0.3278 1850.5e6 4.2793e+08}}

test noise-centre-one {a single run gives no slope} -body {
    noise::centre_of {{0.35 1850e6}}
} -returnCodes error -result {1 runs give no tuning slope}

# STEADY FIGURES
# 1.85 GHz of 0.6 V amplitude sampled every 5 ps, gates at rest, 3.2 mA.
proc noise_wave {gate} {
    set pi [expr {acos(-1)}]
    set data [dict create time {} vd {} idd {}]
    for {set k 0} {$k <= 9000} {incr k} {
        set t [expr {$k * 5e-12}]
        dict lappend data time $t
        dict lappend data vd [expr {0.6 * sin(2 * $pi * 1.85e9 * $t)}]
        dict lappend data idd 3.2e-3
        for {set index 0} {$index < 4} {incr index} {
            foreach side {p n} {
                dict lappend data v(xdut.g$side$index) [{*}$gate $index $t]
            }
        }
    }
    return $data
}

test noise-steady {frequency, amplitude and current of a settled run} {
    set figures [noise::steady [noise_wave {apply {{index t} {expr {0.3 + 0.1 * $index}}}}]]
    list [format %.2f [expr {1e-6 * [dict get $figures frequency]}]] [format %.4f [dict get $figures amplitude]] \
        [format %.4f [expr {1e3 * [dict get $figures current]}]]
} {1850.00 0.6000 3.2000}

test noise-steady-unsettled {a gate still moving inside the window gives no figures} -body {
    noise::steady [noise_wave {apply {{index t} {expr {$index == 2 && $t > 36e-9 ? 0.5 : 0.4}}}}]
} -returnCodes error -errorCode {MEASURE UNSETTLED} -match glob -result {the gate bias settles at * ns, after the window from 35.0 ns}

# BIAS NETWORK
set noise_gains {-21.85e6 -79.45e6 -96.09e6 -161.28e6}
set noise_bias {{901.7 901.7} {2476 2476} {2476 2476} {901.7 901.7}}
set noise_ladder {463 381 337 262 708}

test noise-bias-plain {without capacitance the sums are segment_gains' exactly} {
    set ours [noise::bias_noise $noise_gains $noise_bias $noise_ladder 110.2 300.15 [lrepeat 4 {0 0}] 1e6]
    set theirs [segments::noise $noise_gains $noise_bias $noise_ladder 110.2 300.15]
    set same [expr {[dict keys [dict get $ours sources]] eq [dict keys [dict get $theirs sources]]}]
    dict for {name value} [dict get $theirs sources] {
        if {abs([dict get $ours sources $name] - $value) > 1e-12 * $value} {set same 0}
    }
    list $same [expr {abs([dict get $ours total] - [dict get $theirs total]) <= 1e-12 * [dict get $theirs total]}]
} {1 1}

test noise-bias-lowpass {a bias resistor behind (Rb + Rtap) Cg at its corner frequency gives half its noise} {
    set taps [segments::thevenin $noise_ladder 110.2]
    set capacitance [expr {1.0 / (2 * acos(-1) * 1e6 * (901.7 + [lindex $taps 0]))}]
    set ours [noise::bias_noise $noise_gains $noise_bias $noise_ladder 110.2 300.15 \
        [list [list $capacitance $capacitance] {0 0} {0 0} {0 0}] 1e6]
    set theirs [segments::noise $noise_gains $noise_bias $noise_ladder 110.2 300.15]
    list [format %.4f [expr {[dict get $ours sources rbp0] / [dict get $theirs sources rbp0]}]] \
        [format %.4f [expr {[dict get $ours sources rbn1] / [dict get $theirs sources rbn1]}]]
} {0.5000 1.0000}

test noise-bias-ladder-phasors {taps of unequal low-pass add as phasors: a ladder source whose taps cancel at DC no longer cancels} {
    # two segments of equal and opposite gain on taps that the bottom resistor moves alike
    set plain [noise::bias_noise {100e6 -100e6} {{1000 1000} {1000 1000}} {500 0.001 500} 100 300 {{0 0} {0 0}} 1e6]
    set split [noise::bias_noise {100e6 -100e6} {{1000 1000} {1000 1000}} {500 0.001 500} 100 300 {{1e-10 1e-10} {0 0}} 1e6]
    list [expr {[dict get $plain sources rl0] < 1e-6 * [dict get $split sources rl0]}] [expr {[dict get $split sources rl0] > 0}]
} {1 1}

test noise-bias-short {capacitances for fewer segments than gains fail} -body {
    noise::bias_noise $noise_gains $noise_bias $noise_ladder 110.2 300.15 {{0 0}} 1e6
} -returnCodes error -result {1 capacitance pairs for 4 segments}

test noise-bias-garbled {a garbled gain fails as in segment_gains} -body {
    noise::bias_noise {-21.85e6 x -96e6 -161e6} $noise_bias $noise_ladder 110.2 300.15 [lrepeat 4 {0 0}] 1e6
} -returnCodes error -result {gain 'x' is not a number}

# EQUATION (2)
set noise_leeson_cases {}
foreach line [split [noise_read noise_leeson.txt] \n] {
    if {[string match #* $line] || [string trim $line] eq ""} continue
    lappend noise_leeson_cases [regexp -all -inline {\S+} $line]
}

foreach case $noise_leeson_cases {
    lassign $case name f0 q fm factor temperature power corner kvco vm total tank bias
    test noise-leeson-$name "equation (2) against the hand figures ($name)" {
        set terms [noise::leeson $f0 $q $fm $factor $temperature $power $corner $kvco $vm]
        list [noise_near [noise::dbc [dict get $terms total]] $total 0.0015] \
            [noise_near [noise::dbc [dict get $terms tank]] $tank 0.0015] \
            [noise_near [noise::dbc [dict get $terms bias]] $bias 0.0015]
    } {1 1 1}
}

test noise-leeson-row {the case just past -125 dBc/Hz lies above the row's limit and the one just inside below it} {
    set found {}
    foreach case $noise_leeson_cases {
        lassign $case name f0 q fm factor temperature power corner kvco vm
        if {$name ni {past inside}} continue
        set pn [noise::dbc [dict get [noise::leeson $f0 $q $fm $factor $temperature $power $corner $kvco $vm] total]]
        lappend found $name [expr {$pn <= -125 ? "met" : "missed"}]
    }
    set found
} {past missed inside met}

test noise-leeson-sum {the total is the sum of both terms, whichever is larger} {
    lmap name {tank_larger bias_larger} {
        set case [lsearch -inline -index 0 $noise_leeson_cases $name]
        set terms [noise::leeson {*}[lrange $case 1 9]]
        expr {[dict get $terms total] == [dict get $terms tank] + [dict get $terms bias]
            && [dict get $terms total] > max([dict get $terms tank], [dict get $terms bias])}
    }
} {1 1}

test noise-classic {Leeson's 2 F k T / P and narrowband FM are each 6.02 dB above equation (2)} {
    set terms [noise::leeson 1.85e9 5.4 1e6 2.6 300.15 7e-4 1e6 4.3e8 2e-9]
    set frequency_noise [expr {(4.3e8 * 2e-9) ** 2}]
    set classic [noise::classic 1.85e9 5.4 1e6 2.6 300.15 7e-4 1e6 $frequency_noise]
    list [format %.3f [expr {[noise::dbc [dict get $classic tank]] - [noise::dbc [dict get $terms tank]]}]] \
        [format %.3f [expr {[noise::dbc [dict get $classic bias]] - [noise::dbc [dict get $terms bias]]}]]
} {6.021 6.021}

test noise-leeson-garbled {a Q that is no number fails} -body {
    noise::leeson 1.85e9 high 1e6 2.6 300.15 7e-4 0 4.3e8 2e-9
} -returnCodes error -match glob -result {*'high' is not a number}

test noise-leeson-missing {a missing noise factor fails} -body {
    noise::leeson 1.85e9 5.4 1e6 "" 300.15 7e-4 0 4.3e8 2e-9
} -returnCodes error -match glob -result {*'' is not a number}

test noise-leeson-power {a power of 0 W fails} -body {
    noise::leeson 1.85e9 5.4 1e6 2.6 300.15 0 0 4.3e8 2e-9
} -returnCodes error -result {leeson: 0 must be above 0}

# FIGURE OF MERIT
test noise-fom-paper {the paper's -110 dBc/Hz at 100 kHz from 1.8 GHz with 48 mW gives -178.29 dBc/Hz} {
    format %.2f [noise::fom -110 1.8e9 100e3 48e-3]
} -178.29

test noise-fom-hand {-120 dBc/Hz at 1 MHz from 1.85 GHz with 3.84 mW gives -179.50 dBc/Hz} {
    format %.2f [noise::fom -120 1.85e9 1e6 3.84e-3]
} -179.50

# REPORT
test noise-report-note {a run that gives no figure prints a note and no number} {
    set output [noise::report corner_hz {throw {MEASURE NOSTART} "no crossing"}]
    list $output
} {{}}

test noise-report-input {an input error goes to the caller} {
    noise_outcome {noise::report q {noise::fail broken}}
} {NOISE INPUT}

# THE BENCH AS SIGNOFF RUNS IT
proc noise_bench {name settings} {
    global root
    set folder [file join $root build unit noise_$name]
    file delete -force $folder
    file mkdir $folder
    set settings [dict merge [dict create SIGNOFF_DIR $folder] $settings]
    set keys {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD}
    set saved [dict create]
    foreach key $keys {
        if {[info exists ::env($key)]} {dict set saved $key $::env($key)}
        unset -nocomplain ::env($key)
    }
    try {
        dict for {key value} $settings {set ::env($key) $value}
        command_run [file join $folder errors.txt] [info nameofexecutable] [file join $root bench noise.tcl]
    } finally {
        foreach key $keys {
            unset -nocomplain ::env($key)
            if {[dict exists $saved $key]} {set ::env($key) [dict get $saved $key]}
        }
    }
}

test noise-bench-no-settings {outside signoff the bench exits non-zero and names the missing setting} {
    lassign [noise_bench unset {}] status output message
    list $status [string match {*SIGNOFF_HEADER is not set*} $message]
} {1 1}

test noise-bench-no-pair {a netlist without the pair exits non-zero before any simulation} {
    set netlist [file join $root build unit noise_no_pair.spice]
    file mkdir [file dirname $netlist]
    set channel [open $netlist w]
    puts $channel [regsub -line {^X43 .*$} $noise_vco {}]
    close $channel
    lassign [noise_bench no_pair [dict create SIGNOFF_HEADER /nonexistent.spice SIGNOFF_NETLIST $netlist \
        SIGNOFF_CORNER typical SIGNOFF_TEMP 27 SIGNOFF_VDD 1.2]] status output message
    list $status [string match {*gate on tankn*} $message] \
        [llength [glob -nocomplain -directory [file join $root build unit noise_no_pair] *.sp]]
} {1 1 0}

# TRNOISE STUDY
# study/noise_trnoise.tcl runs outside CI; its spectrum is checked here on made-up sequences.
source [file join $root study noise_trnoise.tcl]

proc noise_gauss {} {
    expr {sqrt(-2 * log(1.0 - rand())) * cos(2 * acos(-1) * rand())}
}

# 8192 samples leave some 10 % of scatter in the mean of 20 bins; a factor of 2 would show.
test noise-welch-white {white samples of variance s^2 at rate r have the one-sided density 2 s^2 / r} {
    expr {srand(3)}
    set sequence {}
    for {set k 0} {$k < 8192} {incr k} {lappend sequence [expr {2.0 * [noise_gauss]}]}
    set spectrum [trnoise::welch $sequence 1e9 1024 20]
    set mean [expr {[tcl::mathop::+ {*}[lmap pair $spectrum {lindex $pair 1}]] / 20}]
    list [format %.4g [lindex $spectrum 0 0]] [expr {abs($mean / (2 * 4.0 / 1e9) - 1) < 0.2}]
} {9.766e+05 1}

test noise-welch-tone {a tone on bin 10 reads its power over the Hann window's 1.5 bins, and bin 6 next to nothing} {
    set sequence {}
    for {set k 0} {$k < 4096} {incr k} {lappend sequence [expr {0.3 * cos(2 * acos(-1) * 10 * $k / 1024.0)}]}
    set spectrum [trnoise::welch $sequence 1e9 1024 12]
    set expected [expr {0.045 / (1.5 * 1e9 / 1024)}]
    list [format %.4f [expr {[lindex $spectrum 9 1] / $expected}]] [expr {[lindex $spectrum 5 1] < 1e-6 * $expected}]
} {1.0000 1}

test noise-welch-short {a sequence shorter than a segment fails} -body {
    trnoise::welch {1 2 3} 1e9 1024 4
} -returnCodes error -result {3 samples are fewer than one segment of 1024}

test noise-crossings {rising zero crossings of a sine, after the given time, one a period} {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 5e-12}]
        lappend times $t
        lappend values [expr {sin(2 * acos(-1) * 1e9 * ($t - 0.1e-9))}]
    }
    set found [trnoise::crossings $times $values 2e-9]
    list [llength $found] [format %.4f [expr {1e9 * [lindex $found 0]}]] \
        [format %.4f [expr {1e9 * ([lindex $found end] - [lindex $found 0]) / ([llength $found] - 1)}]]
} {8 2.1000 1.0000}

test noise-frequency-noise {white period jitter s at f0 gives white frequency noise 2 f0^3 s^2} {
    expr {srand(5)}
    set crossings {0.0}
    for {set k 0} {$k < 6144} {incr k} {
        lappend crossings [expr {[lindex $crossings end] + 1e-9 + 1e-13 * [noise_gauss]}]
    }
    lassign [trnoise::frequency_noise $crossings] mean white
    list [format %.2f [expr {1e-6 * $mean}]] [expr {abs($white / 20.0 - 1) < 0.15}]
} {1000.00 1}
