# Phase noise of the extracted vco at typical from a transient with a white noise current
# across the tank, sized to the noise bench's .noise density, beside the noise bench's own
# figures: tclsh study/noise_trnoise.tcl FOLDER ?MICROSECONDS?
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench noise.tcl]

namespace eval trnoise {
    variable corner typical
    variable length 3e-6
    variable settle 100e-9          ;# start-up and gate bias, left out of the spectrum
    variable step 5e-12
    # trnoise puts a breakpoint on every sample; 20 ps runs about 3 times as fast as 5 ps and
    # loses 0.04 dB at f0 to the linear interpolation between samples
    variable sample 20e-12
    variable cycles 1024            ;# cycles a spectrum segment
    # White frequency noise is averaged over these offsets. The first bin, 1.8 MHz, is left
    # out because the run without noise holds a slow settling residual there.
    variable low 2e6
    variable high 20e6
    variable fm 1e6
}

# SPECTRUM
# Rising zero crossings of values after from, each counted once the wave has been below minus a
# quarter of its amplitude, interpolated between samples.
proc trnoise::crossings {times values from} {
    set amplitude [expr {0.5 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
    set result {}
    set armed 0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 < $from} continue
        if {$v0 <= -0.25 * $amplitude} {set armed 1}
        if {$armed && $v0 < 0 && $v1 >= 0} {
            lappend result [expr {$t0 - $v0 * ($t1 - $t0) / ($v1 - $v0)}]
            set armed 0
        }
    }
    return $result
}

# One-sided spectral density of a sequence sampled at rate, at bins 1 to count of segments of
# length, by Welch's method: segments overlap by half, each loses its straight-line fit and
# takes a Hann window. Returns {frequency density} pairs.
proc trnoise::welch {sequence rate length count} {
    set total [llength $sequence]
    if {$total < $length} {
        error "[llength $sequence] samples are fewer than one segment of $length"
    }
    set pi [expr {acos(-1)}]
    set window {}
    set power 0.0
    for {set n 0} {$n < $length} {incr n} {
        set w [expr {0.5 - 0.5 * cos(2 * $pi * $n / $length)}]
        lappend window $w
        set power [expr {$power + $w * $w}]
    }
    set sums [lrepeat $count 0.0]
    set segments 0
    for {set start 0} {$start + $length <= $total} {incr start [expr {$length / 2}]} {
        set part [lrange $sequence $start [expr {$start + $length - 1}]]
        # straight-line fit
        set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
        set n 0
        foreach y $part {
            set sx [expr {$sx + $n}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $n * $n}]
            set sxy [expr {$sxy + $n * $y}]
            incr n
        }
        set slope [expr {($length * $sxy - $sx * $sy) / ($length * $sxx - $sx * $sx)}]
        set offset [expr {($sy - $slope * $sx) / $length}]
        set n 0
        set detrended {}
        foreach y $part w $window {
            lappend detrended [expr {$w * ($y - $offset - $slope * $n)}]
            incr n
        }
        for {set bin 1} {$bin <= $count} {incr bin} {
            set re 0.0
            set im 0.0
            set n 0
            foreach x $detrended {
                set phase [expr {2 * $pi * (($bin * $n) % $length) / $length}]
                set re [expr {$re + $x * cos($phase)}]
                set im [expr {$im - $x * sin($phase)}]
                incr n
            }
            lset sums [expr {$bin - 1}] [expr {[lindex $sums $bin-1] + ($re ** 2 + $im ** 2)}]
        }
        incr segments
    }
    set result {}
    for {set bin 1} {$bin <= $count} {incr bin} {
        lappend result [list [expr {double($bin) * $rate / $length}] \
            [expr {2.0 * [lindex $sums $bin-1] / ($segments * $rate * $power)}]]
    }
    return $result
}

# Frequency noise from crossing times: each cycle's frequency, its spectrum by Welch's method
# at the mean rate, and the mean density between low and high, as {mean density spectrum}.
proc trnoise::frequency_noise {crossings} {
    variable cycles
    variable low
    variable high
    set frequencies [lmap t0 [lrange $crossings 0 end-1] t1 [lrange $crossings 1 end] {expr {1.0 / ($t1 - $t0)}}]
    set mean [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
    set count [expr {int(ceil($high * $cycles / $mean))}]
    set spectrum [welch $frequencies $mean $cycles $count]
    set inside [lmap pair $spectrum {
        lassign $pair f density
        if {$f < $low || $f > $high} continue
        set density
    }]
    if {![llength $inside]} {
        error "no spectrum bin between $low and $high Hz"
    }
    return [list $mean [expr {[tcl::mathop::+ {*}$inside] / [llength $inside]}] $spectrum]
}

# RUN
proc trnoise::deck {header dut lines tune amplitude wave} {
    variable length
    variable step
    variable sample
    set source [format "Inoise xdut.tankn xdut.tankp dc 0 trnoise(%.6g %g 0 0)" $amplitude $sample]
    return [noise::deck "noise trnoise study, tune $tune V, [format %.4g $amplitude] A rms" $header $dut \
        [concat $lines [list $source]] $tune \
        [list "tran $step $length 0 $step" "set wr_singlescale" "set wr_vecnames" \
            "let vd = v(xdut.tankp) - v(xdut.tankn)" "wrdata $wave vd"]]
}

proc trnoise::run {folder} {
    variable corner
    variable length
    variable settle
    variable sample
    variable fm
    global root
    file mkdir $folder
    set folder [file normalize $folder]
    set corners [corners::read [file join $root signoff vco.limits.toml]]
    set values [dict get $corners $corner]
    set header [corners::header $corner $values $folder $root]
    set temperature [expr {[dict get $values temp] + 273.15}]
    set channel [open [file join $root build extracted vco.spice] r]
    set text [read $channel]
    close $channel
    set netlists [noise::prepare $folder $text]
    set lines [noise::steady_lines [vco::testbench_lines $vco::testbench]]

    # the bench's own figures at the centre
    set search [noise::search $folder $header [dict get $netlists dut] $lines]
    if {[dict get $search centre] eq ""} {
        error "the search found no centre tune"
    }
    lassign [dict get $search centre] tune frequency kvco
    set amplitude [dict get $search steadies $tune amplitude]
    set tank [noise::tank $folder $corner $header [dict get $netlists broken] $lines $tune \
        [dict get $netlists vectors] [dict get $netlists pair_devices] $temperature]
    set rp [dict get $tank rp]
    set q [dict get $tank q]
    set factor [dict get $tank factor]
    set power [expr {$amplitude ** 2 / (2 * $rp)}]
    set paper [noise::leeson $frequency $q $fm $factor $temperature $power 0 0 0]
    set classic [noise::classic $frequency $q $fm $factor $temperature $power 0 0]
    puts [format "tune_v = %.4f" $tune]
    puts [format "tank_amplitude_v = %.4f" $amplitude]
    puts [format "power_w = %.4g" $power]
    puts [format "bench_tank_white_1mhz_dbc = %.2f" [noise::dbc [dict get $paper tank]]]
    puts [format "bench_classic_tank_white_1mhz_dbc = %.2f" [noise::dbc [dict get $classic tank]]]

    # A trnoise source of rms A, sampled every T, has the one-sided density 2 A^2 T.
    set density [dict get $tank current_density]
    set rms [expr {sqrt($density / (2 * $sample))}]
    puts [format "trnoise_rms_a = %.4g" $rms]
    set runs {}
    foreach label {noisy quiet} scale {1 0} {
        set wave [file join $folder $label.txt]
        set deck [noise::write [file join $folder $label.sp] \
            [deck $header [dict get $netlists dut] $lines $tune [expr {$scale * $rms}] $wave]]
        file delete $wave
        lappend runs $label [exec env PDK=ihp-sg13g2 ngspice -b $deck < /dev/null \
            > [file join $folder $label.log] 2> [file join $folder $label.err] &]
    }
    set started [clock seconds]
    foreach {label pid} $runs {
        while {![catch {exec kill -0 $pid}]} {after 5000}
        if {![file exists [file join $folder $label.txt]]} {
            error "$label: ngspice wrote no waveform (see [file join $folder $label.log])"
        }
    }
    puts [format "transient_us = %.3g" [expr {1e6 * $length}]]
    puts [format "transient_s = %d" [expr {[clock seconds] - $started}]]

    foreach {label pid} $runs {
        set data [measure::read_wrdata [file join $folder $label.txt]]
        set crossings [crossings [dict get $data time] [dict get $data vd] $settle]
        lassign [frequency_noise $crossings] mean white spectrum
        puts [format "%s.cycles = %d" $label [expr {[llength $crossings] - 1}]]
        puts [format "%s.freq_mhz = %.3f" $label [expr {1e-6 * $mean}]]
        puts [format "%s.frequency_noise_hz2 = %.4g" $label $white]
        puts [format "%s.pn_1mhz_dbc = %.2f" $label [expr {10 * log10($white / (2 * $fm ** 2))}]]
        foreach pair $spectrum {
            lassign $pair f value
            puts [format "%s.frequency_noise_at_%.2fmhz_hz2 = %.4g" $label [expr {1e-6 * $f}] $value]
        }
        foreach band {{2e6 8e6} {8e6 20e6}} {
            lassign $band from to
            set inside [lmap pair $spectrum {
                lassign $pair f value
                if {$f < $from || $f > $to} continue
                set value
            }]
            puts [format "%s.frequency_noise_%g_%gmhz_hz2 = %.4g" $label [expr {1e-6 * $from}] [expr {1e-6 * $to}] \
                [expr {[tcl::mathop::+ {*}$inside] / [llength $inside]}]]
        }
        file delete [file join $folder $label.txt]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: tclsh study/noise_trnoise.tcl FOLDER ?MICROSECONDS?"
        exit 2
    }
    if {[llength $argv] == 2} {
        set trnoise::length [expr {1e-6 * [lindex $argv 1]}]
    }
    trnoise::run [lindex $argv 0]
}
