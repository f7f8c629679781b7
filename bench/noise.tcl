# The noise bench that signoff runs (command mode): tclsh bench/noise.tcl
# signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the corner's values.
set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir vco.tcl]
source [file join $bench_dir segment_gains.tcl]

namespace eval noise {
    variable target 1850e6          ;# band centre
    variable tolerance 2e6          ;# the search stops within 2 MHz of it
    variable first_tune 0.35
    variable slope 450e6            ;# Hz/V, for the search's second guess
    variable searches 5             ;# most transients of the search
    variable tune_low 0.0
    variable tune_high 1.2
    variable stop 45e-9
    variable window 10e-9           ;# steady figures over the last 10 ns
    variable step 5e-12
    variable kick 100e-6            ;# 0.1 ns, about 6 mV across the tank
    variable settle_tolerance 0.005
    variable segments 4
    variable offset 0.02            ;# tap step of the segment gains
    variable fm 1e6
    variable boltzmann 1.380649e-23
    variable ac_start 1.2e9         ;# 1 MHz steps
    variable ac_stop 2.6e9
    variable ac_points 1401
    variable flicker_start 1e3
    variable flicker_stop 1e9
    variable flicker_points 10      ;# a decade
    variable hold 1                 ;# H and F that break the loop above DC
    # the reference paper's measured point: -110 dBc/Hz at 100 kHz from 1.8 GHz, 16 mA at 3 V
    variable paper {pn -110.0 fm 100e3 f0 1.8e9 current 16e-3 supply 3.0}
}

proc noise::fail {message} {
    throw {NOISE INPUT} $message
}

proc noise::positive {what values} {
    measure::numbers $what $values
    foreach value $values {
        if {$value <= 0} {fail "$what: $value must be above 0"}
    }
}

# NETLIST
proc noise::words {line} {
    return [regexp -all -inline {\S+} $line]
}

# The model of an X statement: the word before its first parameter.
proc noise::model {words} {
    set first [lsearch -glob $words *=*]
    return [string tolower [lindex $words [expr {$first < 0 ? "end" : $first - 1}]]]
}

proc noise::single_line {lines index} {
    set next [lindex $lines [expr {$index + 1}]]
    if {[string match +* [string trimleft $next]]} {
        fail "[lindex [words [lindex $lines $index]] 0] continues on the next line, which this bench does not edit"
    }
}

# The cross-coupled pair: the sg13_lv_nmos with its gate on one tank node, drain or source on
# the other and its remaining end on vss, as tank node of the gate -> {line index, other node}.
proc noise::pair {lines} {
    set found [dict create tankp {} tankn {}]
    set index 0
    foreach line $lines {
        set words [words $line]
        if {[string match -nocase x* [lindex $words 0]] && [llength $words] >= 6
                && [model $words] eq "sg13_lv_nmos"} {
            lassign [lmap word [lrange $words 1 3] {string tolower $word}] drain gate source
            foreach {mine other} {tankp tankn tankn tankp} {
                if {$gate eq $mine && [lsort [list $drain $source]] eq [lsort [list $other vss]]} {
                    dict lappend found $mine [list $index $other]
                }
            }
        }
        incr index
    }
    dict for {gate devices} $found {
        if {[llength $devices] != 1} {
            fail "the netlist holds [llength $devices] sg13_lv_nmos with the gate on $gate and the other tank node on drain or source, the bench expects 1"
        }
        dict set found $gate [lindex $devices 0]
    }
    return $found
}

# The pair without its cross-coupling. Each gate sits on a node that follows its tank node at
# DC through 1 H and is grounded through 1 F above it, so the operating point stays the
# oscillator's and the pair drives the tank as a transconductor without feedback. A copy of
# each device keeps the gate on the tank and its tank end on a DC copy of that node, so the
# tank still carries the pair's gate capacitance while the copy's current goes nowhere.
proc noise::broken {text} {
    variable hold
    foreach node {pair_hold_p pair_hold_n pair_copy_p pair_copy_n} {
        if {[regexp -nocase -line "(^|\\s)${node}(\\s|\$)" $text]} {
            fail "the netlist already holds node $node"
        }
    }
    set lines [split $text \n]
    set added {}
    set last 0
    dict for {gate device} [pair $lines] {
        lassign $device index other
        single_line $lines $index
        set words [words [lindex $lines $index]]
        set copy $words
        lset copy 0 [lindex $words 0]_copy
        set end [expr {[string equal -nocase [lindex $words 1] $other] ? 1 : 3}]
        lset copy $end pair_copy_[string index $other end]
        lset words 2 pair_hold_[string index $gate end]
        lset lines $index [join $words]
        lappend added [join $copy]
        set last [expr {max($last, $index)}]
    }
    foreach side {p n} {
        lappend added "Lhold_$side tank$side pair_hold_$side $hold" \
            "Chold_$side pair_hold_$side vss $hold" \
            "Ecopy_$side pair_copy_$side vss pair_hold_$side vss 1"
    }
    return [join [linsert $lines [expr {$last + 1}] {*}$added] \n]
}

# Kit resistors of an X statement, as {name model terminals} with lower-case terminals, or "".
proc noise::resistor {words} {
    if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 4} {return ""}
    set model [model $words]
    if {$model ni $varactor::resistor_models} {return ""}
    return [list [lindex $words 0] $model [lmap word [lrange $words 1 2] {string tolower $word}]]
}

# The bias resistors of segment index, between gp<index> or gn<index> and tap<index>, as
# side -> {line index, word position of the tap}.
proc noise::bias_resistors {lines index} {
    set found [dict create p {} n {}]
    set row 0
    foreach line $lines {
        set resistor [resistor [words $line]]
        if {$resistor ne ""} {
            set terminals [lindex $resistor 2]
            foreach side {p n} {
                if {[lsort $terminals] eq [lsort [list g$side$index tap$index]]} {
                    dict lappend found $side [list $row [expr {[lsearch $terminals tap$index] + 1}]]
                }
            }
        }
        incr row
    }
    dict for {side rows} $found {
        if {[llength $rows] != 1} {
            fail "the netlist holds [llength $rows] resistors from g$side$index to tap$index, the bench expects 1"
        }
        dict set found $side [lindex $rows 0]
    }
    return $found
}

# Both bias resistors of segment index end on tap<index> through a DC source of value, so
# that both gates of the segment move together.
proc noise::offset_netlist {text index value} {
    measure::numbers offset_netlist [list $value]
    set shifted tap${index}_off
    if {[regexp -nocase -line "(^|\\s)${shifted}(\\s|\$)" $text]} {
        fail "the netlist already holds node $shifted"
    }
    set lines [split $text \n]
    set last 0
    dict for {side place} [bias_resistors $lines $index] {
        lassign $place row position
        single_line $lines $row
        set words [words [lindex $lines $row]]
        lset words $position $shifted
        lset lines $row [join $words]
        set last [expr {max($last, $row)}]
    }
    return [join [linsert $lines [expr {$last + 1}] "Voff_$index $shifted tap$index dc $value"] \n]
}

# The ladder from vss up to the switch, as {resistors switch}: the resistor from vss to tap0,
# one between each pair of taps, the one from the top tap to the switch, and the
# sg13_lv_pmos from there to vddc.
proc noise::ladder {lines segments} {
    set top tap[expr {$segments - 1}]
    set gates [list gp[expr {$segments - 1}] gn[expr {$segments - 1}]]
    set wanted [list [list tap0 vss]]
    for {set index 1} {$index < $segments} {incr index} {
        lappend wanted [list tap[expr {$index - 1}] tap$index]
    }
    set found [lrepeat [expr {$segments + 1}] {}]
    set resistors {}
    foreach line $lines {
        set resistor [resistor [words $line]]
        if {$resistor eq ""} continue
        lappend resistors $resistor
        set terminals [lsort [lindex $resistor 2]]
        set place [lsearch -exact [lmap pair $wanted {lsort $pair}] $terminals]
        if {$place >= 0} {lset found $place end+1 [lindex $resistor 0]}
    }

    # the top resistor: on the top tap, its other end on no tap, gate or vss
    set ends {}
    foreach resistor $resistors {
        set terminals [lindex $resistor 2]
        set at [lsearch -exact $terminals $top]
        if {$at < 0} continue
        set far [lindex $terminals [expr {1 - $at}]]
        if {[regexp {^tap\d+$} $far] || $far in $gates || $far eq "vss"} continue
        lset found end end+1 [lindex $resistor 0]
        lappend ends $far
    }
    set names {}
    set index 0
    foreach names_here $found {
        if {[llength $names_here] != 1} {
            fail "the netlist holds [llength $names_here] resistors for ladder resistor rl$index, the bench expects 1"
        }
        lappend names [lindex $names_here 0]
        incr index
    }
    set node [lindex $ends 0]

    set switches {}
    foreach line $lines {
        set words [words $line]
        if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 6
                || [model $words] ne "sg13_lv_pmos"} continue
        set ends [lmap word [list [lindex $words 1] [lindex $words 3]] {string tolower $word}]
        if {[lsort $ends] eq [lsort [list $node vddc]]} {lappend switches [lindex $words 0]}
    }
    if {[llength $switches] != 1} {
        fail "the netlist holds [llength $switches] sg13_lv_pmos from $node to vddc, the bench expects 1 ladder switch"
    }
    return [list $names [lindex $switches 0]]
}

# The cap_cmim with one end on net, the varactor's coupling capacitor.
proc noise::coupling {lines net} {
    set found {}
    foreach line $lines {
        set words [words $line]
        if {![string match -nocase x* [lindex $words 0]] || [model $words] ne "cap_cmim"} continue
        if {$net in [lmap word [lrange $words 1 2] {string tolower $word}]} {
            lappend found [lindex $words 0]
        }
    }
    if {[llength $found] != 1} {
        fail "the netlist holds [llength $found] cap_cmim on $net, the bench expects 1"
    }
    return [lindex $found 0]
}

# Operating-point vectors of the bias network as print names and ngspice vectors: for each
# segment and side the bias resistor, the coupling capacitor and the varactor's gate
# capacitance, the ladder's resistors and the switch's conductance. instance is the vco's
# instance in the testbench; text is the netlist before the series resistors go in.
proc noise::op_vectors {text instance} {
    variable segments
    set lines [split $text \n]
    set varactors [dict create]
    foreach device [varactor::instances $text] {
        dict set varactors [string tolower [dict get $device gate]] [dict get $device name]
    }
    set vectors {}
    for {set index 0} {$index < $segments} {incr index} {
        dict for {side place} [bias_resistors $lines $index] {
            set name [lindex [words [lindex $lines [lindex $place 0]]] 0]
            lappend vectors rb$side$index "@n.$instance.[string tolower $name].nr1\[r_dc\]"
        }
        foreach side {p n} {
            set gate g$side$index
            if {![dict exists $varactors $gate]} {
                fail "the netlist holds no varactor on $gate"
            }
            lappend vectors cc$side$index "@c.$instance.[string tolower [coupling $lines $gate]].c1\[capacitance\]"
            lappend vectors cv$side$index "@n.$instance.[string tolower [dict get $varactors $gate]].nsg13_lv_nmos\[cgg\]"
        }
    }
    lassign [ladder $lines $segments] resistors switch
    set index 0
    foreach name $resistors {
        lappend vectors rl$index "@n.$instance.[string tolower $name].nr1\[r_dc\]"
        incr index
    }
    lappend vectors switch_gds "@n.$instance.[string tolower $switch].nsg13_lv_pmos\[gds\]"
    return $vectors
}

# The testbench's lines with en and the reference current on from the start, so that every
# run starts from the oscillator's own operating point.
proc noise::steady_lines {lines} {
    set result {}
    set done {}
    foreach line $lines {
        foreach name {Ven Iref} {
            if {[string match -nocase "$name *" $line]} {
                if {![regsub {pulse\(\s*0\s+(\{[^\}]*\}|\S+)\s[^)]*\)} $line {\1} line]} {
                    fail "the testbench's $name is not a pulse from 0: '$line'"
                }
                lappend done $name
            }
        }
        lappend result $line
    }
    foreach name {Ven Iref} {
        if {[llength [lsearch -all $done $name]] != 1} {
            fail "the testbench holds [llength [lsearch -all $done $name]] lines of $name"
        }
    }
    return $result
}

# DECKS
# A node that only capacitors reach leaves ngspice's operating point with en high to its
# slow transient op (minutes), so every deck puts 1e12 ohm from each node to ground.
proc noise::deck {title header dut lines tune control} {
    variable kick
    set deck [list "* $title" ".include $header" ".include $dut" \
        ".param tune = $tune kick = $kick kick_time = 0.1n" {*}$lines \
        ".option rshunt = 1e12" ".control" "set num_threads=1" {*}$control ".endc" ".end"]
    return [join $deck \n]\n
}

proc noise::tran_control {wave} {
    variable step
    variable stop
    variable segments
    set vectors {vd idd}
    for {set index 0} {$index < $segments} {incr index} {
        lappend vectors v(xdut.gp$index) v(xdut.gn$index)
    }
    return [list "tran $step $stop 0 $step" "set wr_singlescale" "set wr_vecnames" \
        "let vd = v(xdut.tankp) - v(xdut.tankn)" "let idd = -i(Vvddc)" "wrdata $wave $vectors"]
}

# Operating point of the bias network, then the differential impedance of the tank.
proc noise::ac_control {vectors wave} {
    variable ac_start
    variable ac_stop
    variable ac_points
    set control [list "op"]
    foreach {name vector} $vectors {
        lappend control "let $name = $vector" "print $name"
    }
    lappend control "ac lin $ac_points $ac_start $ac_stop" "set wr_singlescale" "set wr_vecnames" \
        "let z = v(xdut.tankp) - v(xdut.tankn)" "let re_z = real(z)" "let im_z = imag(z)" \
        "wrdata $wave re_z im_z"
    return $control
}

# Output noise at f0 and over the flicker sweep, each with every source's share, written as
# ASCII raw files. The first noise analysis leaves plots noise1 and noise2, the second
# noise3 and noise4.
proc noise::noise_control {f0 at_f0 sweep} {
    variable flicker_start
    variable flicker_stop
    variable flicker_points
    set low [format %.6e [expr {$f0 * (1 - 1e-4)}]]
    set high [format %.6e [expr {$f0 * (1 + 1e-4)}]]
    set output "v(xdut.tankp, xdut.tankn)"
    return [list "set sqrnoise" "set filetype=ascii" \
        "noise $output Idrive lin 3 $low $high 1" "setplot noise1" "write $at_f0" \
        "noise $output Idrive dec $flicker_points $flicker_start $flicker_stop 1" "setplot noise3" "write $sweep"]
}

# Runs one deck in folder and returns its log's text; every output must exist. ngspice's
# notes on stderr go to a file of their own, because they land inside printed lines.
proc noise::simulate {folder label text outputs} {
    set deck [file join $folder $label.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    foreach output $outputs {file delete [file join $folder $output]}
    set here [pwd]
    cd $folder
    catch {exec env PDK=ihp-sg13g2 ngspice -b $label.sp < /dev/null > $label.log 2> $label.err}
    cd $here
    set log [file join $folder $label.log]
    set texts {}
    foreach path [list $log [file join $folder $label.err]] {
        if {[catch {open $path r} channel]} {
            error "$label: ngspice wrote no [file tail $path] in $folder"
        }
        lappend texts [read $channel]
        close $channel
    }
    foreach line [split [join $texts \n] \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:} $line]} {
            error "$label: ngspice reports '[string trim $line]' (see $log)"
        }
    }
    set text [lindex $texts 0]
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            error "$label: ngspice wrote no $output (see $log)"
        }
    }
    return $text
}

# READING
# An ASCII raw file as a dict of vector name -> values; names may hold spaces.
proc noise::read_raw {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count]
            || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]} {
        fail "$path: no counts of variables and points"
    }
    if {![regexp {\nVariables:[ \t]*\n(.*?)\nValues:[ \t]*\n(.*)$} $text -> header body]} {
        fail "$path: no Variables and Values sections"
    }
    set names {}
    foreach line [split $header \n] {
        set fields [split [string trimleft $line \t] \t]
        if {[llength $fields] < 3 || [lindex $fields 0] != [llength $names]} {
            fail "$path: cannot read variable line '$line'"
        }
        lappend names [lindex $fields 1]
    }
    if {[llength $names] != $count} {
        fail "$path: [llength $names] variables listed, the header says $count"
    }
    set values [regexp -all -inline {\S+} $body]
    if {[llength $values] != $points * ($count + 1)} {
        fail "$path: [llength $values] values, $points points of $count variables need [expr {$points * ($count + 1)}]"
    }
    set columns [lrepeat $count {}]
    for {set point 0} {$point < $points} {incr point} {
        set row [lrange $values [expr {$point * ($count + 1)}] [expr {($point + 1) * ($count + 1) - 1}]]
        if {[lindex $row 0] != $point} {
            fail "$path: point $point is numbered [lindex $row 0]"
        }
        set index 0
        foreach value [lrange $row 1 end] {
            if {![measure::is_number $value]} {
                fail "$path: point $point: '$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    set data [dict create]
    foreach name $names column $columns {
        if {[dict exists $data $name]} {
            # ngspice names a device's two flicker sources alike; keep both
            set name "$name [llength [dict keys $data "$name*"]]"
        }
        dict set data $name $column
    }
    return $data
}

# A device's output noise from a raw file's data, as {total flicker} lists over frequency:
# every share named flicker or 1/f is flicker, and the rest of the device's total is white.
proc noise::device_noise {data device} {
    set total onoise_$device
    if {![dict exists $data $total]} {
        fail "the noise output holds no $total"
    }
    set totals [dict get $data $total]
    set flicker [lrepeat [llength $totals] 0.0]
    dict for {name values} $data {
        if {![string match "${total}_*" $name]} continue
        if {![regexp -nocase {flicker|1/f|1overf} [string range $name [string length $total] end]]} continue
        set flicker [lmap sum $flicker value $values {expr {$sum + $value}}]
    }
    return [list $totals $flicker]
}

# MEASUREMENT
# Steady figures of one transient: frequency, differential amplitude and core current over
# the last window, once every segment's gate bias has settled before it.
proc noise::steady {data} {
    variable stop
    variable window
    variable segments
    variable settle_tolerance
    set time [dict get $data time]
    set vd [dict get $data vd]
    set from [expr {$stop - $window}]
    set settle 0.0
    for {set index 0} {$index < $segments} {incr index} {
        set settle [expr {max($settle, [bench::gate_settling $data xdut $index 0.0 $stop $settle_tolerance])}]
    }
    if {$settle > $from} {
        throw {MEASURE UNSETTLED} [format "the gate bias settles at %.1f ns, after the window from %.1f ns" \
            [expr {1e9 * $settle}] [expr {1e9 * $from}]]
    }
    return [dict create settle $settle \
        amplitude [measure::amplitude $time $vd $from $stop] \
        frequency [measure::frequency $time $vd $from $stop] \
        current [measure::mean $time [dict get $data idd] $from $stop]]
}

# The next tune of the search from runs {tune frequency}: the secant through the two runs
# nearest the target, or the nominal slope from a single run or a secant that does not
# rise, held inside the tune range.
proc noise::next_tune {runs} {
    variable target
    variable slope
    variable tune_low
    variable tune_high
    if {![llength $runs]} {fail "no runs to search from"}
    foreach run $runs {
        if {[llength $run] != 2} {fail "run '$run' is not {tune frequency}"}
        measure::numbers next_tune $run
    }
    set nearest [lsort -command [list apply {{target a b} {
        set da [expr {abs([lindex $a 1] - $target)}]
        set db [expr {abs([lindex $b 1] - $target)}]
        expr {$da < $db ? -1 : $da > $db ? 1 : 0}
    }} $target] $runs]
    lassign [lindex $nearest 0] tune frequency
    set gain $slope
    if {[llength $nearest] >= 2} {
        lassign [lindex $nearest 1] other other_frequency
        if {$tune != $other} {
            set secant [expr {($frequency - $other_frequency) / ($tune - $other)}]
            if {$secant > 0} {set gain $secant}
        }
    }
    set next [expr {$tune + ($target - $frequency) / $gain}]
    return [expr {min($tune_high, max($tune_low, $next))}]
}

# The run nearest the target and the tuning slope from it to the run nearest it in tune.
proc noise::centre_of {runs} {
    variable target
    if {[llength $runs] < 2} {fail "[llength $runs] runs give no tuning slope"}
    set best ""
    foreach run $runs {
        measure::numbers centre_of $run
        if {$best eq "" || abs([lindex $run 1] - $target) < abs([lindex $best 1] - $target)} {
            set best $run
        }
    }
    lassign $best tune frequency
    set neighbour ""
    foreach run $runs {
        if {$run eq $best || [lindex $run 0] == $tune} continue
        if {$neighbour eq "" || abs([lindex $run 0] - $tune) < abs([lindex $neighbour 0] - $tune)} {
            set neighbour $run
        }
    }
    if {$neighbour eq ""} {fail "every run is at tune $tune V, which gives no tuning slope"}
    lassign $neighbour other other_frequency
    return [list $tune $frequency [expr {($frequency - $other_frequency) / ($tune - $other)}]]
}

# The frequency where Im Z changes sign, Re Z there, and the loaded Q from the slope of the
# phase there: Z = Rp / (1 + j 2 Q (f - f0) / f0) near f0, so Q = f0 / 2 |d(phase)/df|,
# taken across one step of the sweep on either side of f0.
proc noise::resonance {freqs re im} {
    lassign [loop::crossing $freqs $re $im] f0 rp
    if {$rp <= 0} {fail "Re Z = $rp ohm at $f0 Hz is not positive"}
    set step [expr {[lindex $freqs 1] - [lindex $freqs 0]}]
    set phases {}
    foreach f [list [expr {$f0 - $step}] [expr {$f0 + $step}]] {
        lappend phases [expr {atan2([at $freqs $im $f], [at $freqs $re $f])}]
    }
    set slope [expr {([lindex $phases 1] - [lindex $phases 0]) / (2 * $step)}]
    return [dict create f0 $f0 rp $rp q [expr {0.5 * $f0 * abs($slope)}]]
}

# f0 over the width between the nearest points on either side of f0 where |Z| falls to
# |Z(f0)| / sqrt(2).
proc noise::q_3db {freqs re im f0 rp} {
    measure::numbers q_3db [concat $freqs $re $im $f0 $rp]
    set half [expr {$rp / sqrt(2.0)}]
    set magnitudes [lmap r $re i $im {expr {hypot($r, $i)}}]
    set inside [lsearch -bisect -real $freqs $f0]
    set low ""
    for {set k $inside} {$k > 0} {incr k -1} {
        if {[lindex $magnitudes $k-1] <= $half && [lindex $magnitudes $k] > $half} {
            set low [interpolate [lindex $magnitudes $k-1] [lindex $magnitudes $k] \
                [lindex $freqs $k-1] [lindex $freqs $k] $half]
            break
        }
    }
    set high ""
    for {set k [expr {$inside + 1}]} {$k < [llength $freqs] - 1} {incr k} {
        if {[lindex $magnitudes $k] > $half && [lindex $magnitudes $k+1] <= $half} {
            set high [interpolate [lindex $magnitudes $k] [lindex $magnitudes $k+1] \
                [lindex $freqs $k] [lindex $freqs $k+1] $half]
            break
        }
    }
    foreach edge {low high} {
        if {[set $edge] eq ""} {
            throw {MEASURE NOSTART} "|Z| does not fall to [format %.4g $half] ohm on the $edge side of f0 inside the sweep"
        }
    }
    return [expr {$f0 / ($high - $low)}]
}

proc noise::interpolate {y0 y1 x0 x1 y} {
    return [expr {$x0 + ($y - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
}

# The value of values at f, linear between the points around it.
proc noise::at {freqs values f} {
    measure::numbers at [concat $freqs $values $f]
    if {[llength $freqs] != [llength $values] || [llength $freqs] < 2} {
        fail "[llength $freqs] frequencies for [llength $values] values"
    }
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        fail "$f Hz lies outside [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    set index [expr {min([lsearch -bisect -real $freqs $f], [llength $freqs] - 2)}]
    return [interpolate [lindex $freqs $index] [lindex $freqs $index+1] \
        [lindex $values $index] [lindex $values $index+1] $f]
}

# Noise factor of the tank: the differential noise voltage density at f0 (V^2/Hz) over
# Rp^2 is the noise current at the tank nodes, against the tank's own 4 k T / Rp.
proc noise::factor {density rp temperature} {
    variable boltzmann
    positive noise_factor [list $density $rp $temperature]
    return [expr {$density / (4 * $boltzmann * $temperature * $rp)}]
}

# The frequency where a falling 1/f spectrum meets a white one, log-log between the sweep's
# points; the flicker part must lie above the white one at the start of the sweep and below
# it at the end.
proc noise::corner {freqs flicker white} {
    if {[llength $freqs] != [llength $flicker] || [llength $freqs] != [llength $white] || [llength $freqs] < 2} {
        fail "[llength $freqs] frequencies for [llength $flicker] flicker and [llength $white] white values"
    }
    positive corner [concat $freqs $flicker $white]
    set ratios [lmap a $flicker b $white {expr {log10($a / $b)}}]
    if {[lindex $ratios 0] <= 0} {
        throw {MEASURE NOSTART} "the flicker noise lies below the white noise from [lindex $freqs 0] Hz"
    }
    foreach f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] r0 [lrange $ratios 0 end-1] r1 [lrange $ratios 1 end] {
        if {$r0 > 0 && $r1 <= 0} {
            return [expr {10 ** [interpolate $r0 $r1 [expr {log10($f0)}] [expr {log10($f1)}] 0.0]}]
        }
    }
    throw {MEASURE NOSTART} "the flicker noise stays above the white noise up to [lindex $freqs end] Hz"
}

# BIAS NETWORK
# Frequency noise of the gate bias in Hz^2/Hz at fm, as segments::noise sums it, with each
# path's low-pass. A bias resistor's noise reaches its gate through (Rb + Rtap) Cg, Cg the
# coupling and varactor capacitance in series with nothing at low frequency. A ladder
# resistor moves tap j through the tap's both branches, sum (Rtap + Rb) Cg, and the taps add
# as phasors. capacitances holds {Cp Cn} for each segment.
proc noise::bias_noise {gains bias ladder switch temperature capacitances fm} {
    variable boltzmann
    set count [llength $gains]
    if {[llength $capacitances] != $count} {
        fail "[llength $capacitances] capacitance pairs for $count segments"
    }
    measure::numbers bias_noise [list $fm]
    if {$fm < 0} {fail "offset $fm Hz is negative"}
    # the sums without the low-pass check every other input
    set plain [segments::noise $gains $bias $ladder $switch $temperature]
    set taps [segments::thevenin $ladder $switch]
    set density [expr {4 * $boltzmann * $temperature}]
    set pi [expr {acos(-1)}]

    set sources [dict create]
    set tap_taus {}
    for {set index 0} {$index < $count} {incr index} {
        set gain [lindex $gains $index]
        set tap [lindex $taps $index]
        set pair [lindex $capacitances $index]
        if {[llength $pair] != 2} {fail "segment $index: capacitances '$pair' are not {Cp Cn}"}
        measure::numbers bias_noise $pair
        set tau 0.0
        foreach side {p n} resistance [lindex $bias $index] capacitance $pair {
            if {$capacitance < 0} {fail "segment $index: capacitance $capacitance is negative"}
            set own [expr {($resistance + $tap) * $capacitance}]
            set tau [expr {$tau + $own}]
            set pass [expr {1.0 / (1 + (2 * $pi * $fm * $own) ** 2)}]
            dict set sources rb$side$index [expr {(0.5 * $gain) ** 2 * $density * $resistance * $pass}]
        }
        lappend tap_taus $tau
    }

    set string [concat $ladder [list $switch]]
    set total [tcl::mathop::+ {*}$string]
    set names {}
    for {set k 0} {$k <= $count} {incr k} {lappend names rl$k}
    lappend names switch
    set k 0
    foreach name $names resistance $string {
        set real 0.0
        set imaginary 0.0
        set below 0.0
        set tap 0
        foreach gain $gains tau $tap_taus {
            set below [expr {$below + [lindex $ladder $tap]}]
            set lifted [expr {$k <= $tap ? $total : 0.0}]
            set weight [expr {$gain * ($below - $lifted)}]
            # weight / (1 + j w tau)
            set wt [expr {2 * $pi * $fm * $tau}]
            set real [expr {$real + $weight / (1 + $wt ** 2)}]
            set imaginary [expr {$imaginary - $weight * $wt / (1 + $wt ** 2)}]
            incr tap
        }
        dict set sources $name [expr {($real ** 2 + $imaginary ** 2) / $total ** 2 * $density * $resistance}]
        incr k
    }
    return [dict create sources $sources total [tcl::mathop::+ {*}[dict values $sources]] \
        plain [dict get $plain total]]
}

# PHASE NOISE
# Equation (2) of the reference paper, as printed there, in linear units (1/Hz):
#   L(fm) = (f0 / (2 Q fm))^2 [F k T / (2 P) (1 + fc / fm)] + 1/2 (Kvco Vm / (2 fm))^2
# with Vm the low-frequency noise at the tune input in V/sqrt(Hz).
proc noise::leeson {f0 q fm factor temperature power corner kvco vm} {
    variable boltzmann
    positive leeson [list $f0 $q $fm $factor $temperature $power]
    measure::numbers leeson [list $corner $kvco $vm]
    if {$corner < 0} {fail "leeson: flicker corner $corner Hz is negative"}
    if {$vm < 0} {fail "leeson: Vm $vm is negative"}
    set tank [expr {($f0 / (2 * $q * $fm)) ** 2 * $factor * $boltzmann * $temperature / (2 * $power) \
        * (1 + double($corner) / $fm)}]
    set bias [expr {0.5 * ($kvco * $vm / (2 * $fm)) ** 2}]
    return [dict create tank $tank bias $bias total [expr {$tank + $bias}]]
}

# Leeson's own form, 2 F k T / P for the tank, and narrowband FM, S_f / (2 fm^2), for the
# bias network, which segment_gains uses: each term 4 times equation (2)'s.
proc noise::classic {f0 q fm factor temperature power corner frequency_noise} {
    variable boltzmann
    positive classic [list $f0 $q $fm $factor $temperature $power]
    measure::numbers classic [list $corner $frequency_noise]
    if {$corner < 0 || $frequency_noise < 0} {fail "classic: corner $corner Hz or frequency noise $frequency_noise is negative"}
    set tank [expr {($f0 / (2 * $q * $fm)) ** 2 * 2 * $factor * $boltzmann * $temperature / $power \
        * (1 + double($corner) / $fm)}]
    set bias [expr {$frequency_noise / (2.0 * $fm ** 2)}]
    return [dict create tank $tank bias $bias total [expr {$tank + $bias}]]
}

proc noise::dbc {value} {
    measure::numbers dbc [list $value]
    if {$value <= 0} {fail "dbc: $value is not above 0"}
    return [expr {10 * log10($value)}]
}

# The usual figure of merit, L - 20 log10(f0 / fm) + 10 log10(P / 1 mW).
proc noise::fom {pn f0 fm power} {
    measure::numbers fom [list $pn]
    positive fom [list $f0 $fm $power]
    return [expr {$pn - 20 * log10(double($f0) / $fm) + 10 * log10($power / 1e-3)}]
}

# RUN
# Prints name = value, or a note where the run gives no such figure, as the vco bench does.
interp alias {} ::noise::report {} ::vco::report

proc noise::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# One transient at tune of the netlist dut, its steady figures as a dict.
proc noise::transient {folder label header dut lines tune} {
    set wave $label.txt
    simulate $folder $label [deck "noise bench, $label, tune $tune V" $header $dut $lines $tune \
        [tran_control $wave]] [list $wave]
    set data [measure::read_wrdata [file join $folder $wave]]
    file delete [file join $folder $wave]
    return [steady $data]
}

# The netlists of a run in folder from the vco's flat netlist text, as a dict: the bias
# network's operating-point vectors, the netlist with the varactors' series resistance and
# the tail's probe (dut_text, written to dut), the same with the loop broken (broken) and
# the pair's devices by their ngspice names.
proc noise::prepare {folder text} {
    if {[vco::paths $text] ne {xdut xdut}} {
        error "the noise bench needs the vco flat, as our extraction gives it"
    }
    set vectors [op_vectors $text xdut]
    set dut_text [vco::dut $text]
    set lines [split $dut_text \n]
    set pair_devices [lmap device [dict values [pair $lines]] {
        string cat n.xdut. [string tolower [lindex [words [lindex $lines [lindex $device 0]]] 0]] .nsg13_lv_nmos
    }]
    return [dict create vectors $vectors dut_text $dut_text pair_devices $pair_devices \
        dut [write [file join $folder noise_dut.spice] $dut_text\n] \
        broken [write [file join $folder noise_broken.spice] [broken $dut_text]\n]]
}

# The band centre by a secant search on the tune, as a dict of the runs {tune frequency},
# each run's steady figures by tune, and the centre {tune frequency kvco}, which is empty
# where the search finds none; a note says why.
proc noise::search {folder header dut lines} {
    variable searches
    variable first_tune
    variable target
    variable tolerance
    set runs {}
    set steadies [dict create]
    set centre ""
    set tune $first_tune
    for {set count 1} {$count <= $searches} {incr count} {
        set label search$count
        if {[catch {transient $folder $label $header $dut $lines $tune} steady options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "MEASURE"} {
                return -options $options $steady
            }
            puts "note: no centre tune: the run at tune [format %.4f $tune] V gives no steady oscillation ($steady)"
            break
        }
        dict set steadies $tune $steady
        lappend runs [list $tune [dict get $steady frequency]]
        puts [format "%s_tune_v = %.4f" $label $tune]
        puts [format "%s_freq_mhz = %.2f" $label [expr {1e-6 * [dict get $steady frequency]}]]
        if {abs([dict get $steady frequency] - $target) <= $tolerance} {
            if {[llength $runs] >= 2} {
                set centre [centre_of $runs]
                break
            }
            # a second run only for the tuning slope
            set tune [expr {$tune + 0.05}]
        } else {
            set tune [next_tune $runs]
        }
    }
    if {$centre eq "" && [llength $runs] == $searches} {
        set nearest [tcl::mathfunc::min {*}[lmap run $runs {expr {abs([lindex $run 1] - $target)}}]]
        puts [format "note: no centre tune: %d runs came no nearer than %.1f MHz to %.0f MHz" \
            $searches [expr {1e-6 * $nearest}] [expr {1e-6 * $target}]]
    }
    return [dict create runs $runs steadies $steadies centre $centre]
}

# The tank at tune with the loop broken: the bias network's operating point, f0, Rp and Q
# from the AC run, the noise factor and the pair's share of the noise at f0, and the flicker
# corners from the noise runs, as a dict; the figures are printed on the way.
proc noise::tank {folder corner header broken lines tune vectors pair_devices temperature} {
    set lines [concat $lines [list "Idrive xdut.tankn xdut.tankp dc 0 ac 1"]]
    simulate $folder tank_ac [deck "noise bench, $corner, tank AC, tune $tune V" $header $broken \
        $lines $tune [ac_control $vectors tank_ac.txt]] tank_ac.txt
    set op [loop::read_printed [file join $folder tank_ac.log] [dict keys $vectors]]
    set ac [measure::read_wrdata [file join $folder tank_ac.txt]]
    set result [resonance [dict get $ac time] [dict get $ac re_z] [dict get $ac im_z]]
    dict set result op $op
    dict with result {}
    puts [format "f0_mhz = %.2f" [expr {1e-6 * $f0}]]
    puts [format "rp_ohm = %.2f" $rp]
    puts [format "q = %.3f" $q]
    report q_3db {q_3db [dict get $ac time] [dict get $ac re_z] [dict get $ac im_z] $f0 $rp} %.3f

    simulate $folder tank_noise [deck "noise bench, $corner, tank noise, tune $tune V" $header $broken \
        $lines $tune [noise_control $f0 tank_noise_f0.raw tank_noise_sweep.raw]] \
        {tank_noise_f0.raw tank_noise_sweep.raw}
    set at_f0 [read_raw [file join $folder tank_noise_f0.raw]]
    set density [lindex [dict get $at_f0 onoise_spectrum] 1]
    dict set result current_density [expr {$density / $rp ** 2}]
    dict set result factor [factor $density $rp $temperature]
    puts [format "noise_density_a2_per_hz = %.4g" [dict get $result current_density]]
    puts [format "noise_factor = %.4f" [dict get $result factor]]
    contributors [file join $folder contributors.txt] $at_f0 1

    # The pair's flicker and white noise share one path to the tank, so their ratio is the
    # pair's own at every frequency. Leeson's corner is where the pair's flicker meets the
    # whole white noise at the tank: the pair's corner times its share of that noise.
    set pair_white 0.0
    foreach device $pair_devices {
        lassign [device_noise $at_f0 $device] totals flicker
        set pair_white [expr {$pair_white + [lindex $totals 1] - [lindex $flicker 1]}]
    }
    set share [expr {$pair_white / $density}]
    puts [format "pair_noise_share = %.4f" $share]
    set sweep [read_raw [file join $folder tank_noise_sweep.raw]]
    set freqs [dict get $sweep frequency]
    set white [lrepeat [llength $freqs] 0.0]
    set flicker $white
    foreach device $pair_devices {
        lassign [device_noise $sweep $device] totals parts
        set white [lmap sum $white total $totals part $parts {expr {$sum + $total - $part}}]
        set flicker [lmap sum $flicker part $parts {expr {$sum + $part}}]
    }
    set pair_corner [report pair_flicker_corner_hz {corner $freqs $flicker $white}]
    dict set result corner ""
    if {$pair_corner ne ""} {
        dict set result corner [expr {$pair_corner * $share}]
        puts [format "flicker_corner_hz = %.4g" [dict get $result corner]]
    } else {
        puts "note: no flicker_corner_hz without the pair's corner"
    }
    return $result
}

# Frequency noise of the bias network from the gains and the operating point, printed
# source by source.
proc noise::bias_network {op gains temperature} {
    variable segments
    variable fm
    set bias {}
    set capacitances {}
    dict with op {}
    for {set index 0} {$index < $segments} {incr index} {
        lappend bias [list [set rbp$index] [set rbn$index]]
        lappend capacitances [list [expr {[set ccp$index] + [set cvp$index]}] \
            [expr {[set ccn$index] + [set cvn$index]}]]
    }
    set ladder {}
    for {set index 0} {$index <= $segments} {incr index} {lappend ladder [set rl$index]}
    set noise [bias_noise $gains $bias $ladder [expr {1.0 / $switch_gds}] $temperature $capacitances $fm]
    dict for {name value} [dict get $noise sources] {
        puts [format "%s_dbc = %.1f" $name [segments::dbc $value $fm]]
    }
    puts [format "frequency_noise_hz2 = %.4g" [dict get $noise total]]
    puts [format "lowpass_db = %.3f" [expr {10 * log10([dict get $noise total] / [dict get $noise plain])}]]
    return [dict get $noise total]
}

proc noise::run {} {
    variable segments
    variable offset
    variable fm
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {error "$name is not set: signoff runs this bench"}
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set header $::env(SIGNOFF_HEADER)
    set corner $::env(SIGNOFF_CORNER)
    set temperature [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set vdd $::env(SIGNOFF_VDD)
    if {[catch {open $::env(SIGNOFF_NETLIST) r} channel]} {
        error "cannot read the netlist $::env(SIGNOFF_NETLIST)"
    }
    set text [read $channel]
    close $channel
    set netlists [prepare $folder $text]
    set lines [steady_lines [vco::testbench_lines $vco::testbench]]

    # BAND CENTRE
    set search [search $folder $header [dict get $netlists dut] $lines]
    if {[dict get $search centre] eq ""} {
        foreach name {f0_mhz q rp_ohm tank_amplitude_v power_w noise_factor flicker_corner_hz kvco_hz_per_v vm
                pn_1mhz_dbc pn_tank_1mhz_dbc pn_bias_1mhz_dbc fom_dbc} {
            puts "note: no $name without the centre tune"
        }
        report_paper
        return
    }
    lassign [dict get $search centre] tune frequency kvco
    set steady [dict get $search steadies $tune]
    set amplitude [dict get $steady amplitude]
    set core_power [expr {$vdd * [dict get $steady current]}]
    puts [format "tune_v = %.4f" $tune]
    puts [format "freq_mhz = %.2f" [expr {1e-6 * $frequency}]]
    puts [format "kvco_hz_per_v = %.4g" $kvco]
    puts [format "tank_amplitude_v = %.4f" $amplitude]
    puts [format "core_power_mw = %.4f" [expr {1e3 * $core_power}]]

    # SEGMENT GAINS
    # one step up from the centre, against the centre run
    set gains {}
    for {set index 0} {$index < $segments} {incr index} {
        set shifted [write [file join $folder noise_seg$index.spice] \
            [offset_netlist [dict get $netlists dut_text] $index $offset]\n]
        set gain [report k${index}_mhz_per_v {
            set moved [transient $folder seg$index $header $shifted $lines $tune]
            expr {1e-6 * ([dict get $moved frequency] - $frequency) / $offset}
        } %.2f]
        if {$gain eq ""} {set gains ""; break}
        lappend gains [expr {1e6 * $gain}]
    }

    # TANK
    set tank [tank $folder $corner $header [dict get $netlists broken] $lines $tune \
        [dict get $netlists vectors] [dict get $netlists pair_devices] $temperature]
    set power [expr {$amplitude ** 2 / (2 * [dict get $tank rp])}]
    puts [format "power_w = %.4g" $power]

    # BIAS NETWORK
    set vm ""
    if {$gains ne ""} {
        set frequency_noise [bias_network [dict get $tank op] $gains $temperature]
        set vm [expr {sqrt($frequency_noise) / abs($kvco)}]
        puts [format "vm = %.4g" $vm]
    } else {
        puts "note: no vm without every segment's gain"
    }

    # PHASE NOISE
    set fc [dict get $tank corner]
    if {$fc eq "" || $vm eq ""} {
        foreach name {pn_1mhz_dbc pn_tank_1mhz_dbc pn_bias_1mhz_dbc fom_dbc} {
            puts "note: no $name without the flicker corner and vm"
        }
        report_paper
        return
    }
    set q [dict get $tank q]
    set factor [dict get $tank factor]
    set terms [leeson $frequency $q $fm $factor $temperature $power $fc $kvco $vm]
    set pn [dbc [dict get $terms total]]
    puts [format "pn_1mhz_dbc = %.2f" $pn]
    puts [format "pn_tank_1mhz_dbc = %.2f" [dbc [dict get $terms tank]]]
    puts [format "pn_bias_1mhz_dbc = %.2f" [dbc [dict get $terms bias]]]
    puts [format "pn_tank_white_1mhz_dbc = %.2f" \
        [dbc [dict get [leeson $frequency $q $fm $factor $temperature $power 0 $kvco $vm] tank]]]
    set classic [classic $frequency $q $fm $factor $temperature $power $fc $frequency_noise]
    puts [format "pn_classic_1mhz_dbc = %.2f" [dbc [dict get $classic total]]]
    puts [format "pn_classic_tank_1mhz_dbc = %.2f" [dbc [dict get $classic tank]]]
    puts [format "pn_classic_bias_1mhz_dbc = %.2f" [dbc [dict get $classic bias]]]
    puts "note: pn_1mhz_dbc follows the reference paper's equation (2); Leeson's 2 F k T / P and narrowband FM give each term 6.02 dB more (pn_classic_*)"
    puts [format "fom_dbc = %.2f" [fom $pn $frequency $fm $core_power]]
    report_paper
}

proc noise::report_paper {} {
    variable paper
    dict with paper {}
    puts [format "fom_paper_dbc = %.2f" [fom $pn $f0 $fm [expr {$current * $supply}]]]
}

# Every noise source's share of the output at point of a raw file's data, largest first.
proc noise::contributors {path data point} {
    set total [lindex [dict get $data onoise_spectrum] $point]
    set rows {}
    dict for {name values} $data {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} continue
        lappend rows [list [lindex $values $point] [string range $name 7 end]]
    }
    set channel [open $path w]
    puts $channel "# share of the output noise at [lindex [dict get $data frequency] $point] Hz, generated by bench/noise.tcl"
    foreach row [lsort -real -decreasing -index 0 $rows] {
        lassign $row value name
        puts $channel [format "%.4f %s" [expr {$value / $total}] $name]
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    noise::run
}
