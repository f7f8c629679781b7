source [file join $root bench mux.tcl]

set mux_cases [file join $root tests cases]

# Runs the bench as signoff runs it, in build/unit/mux_NAME, with the environment variables
# in settings put back afterwards; returns its exit status, printed lines and error text.
proc mux_bench {name netlist header} {
    global root
    set folder [file join $root build unit mux_$name]
    file delete -force $folder
    file mkdir $folder
    set settings [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
        SIGNOFF_CORNER typical SIGNOFF_VDD 1.2]
    set saved [dict create]
    foreach key [dict keys $settings] {
        if {[info exists ::env($key)]} {dict set saved $key $::env($key)}
    }
    try {
        dict for {key value} $settings {set ::env($key) $value}
        command_run [file join $folder errors.txt] [info nameofexecutable] [file join $root bench mux.tcl]
    } finally {
        foreach key [dict keys $settings] {
            if {[dict exists $saved $key]} {
                set ::env($key) [dict get $saved $key]
            } else {
                unset -nocomplain ::env($key)
            }
        }
    }
}

proc mux_figures {file} {
    mux::figures [mux::read_sweep [file join $::mux_cases $file]]
}

# SCHEMATIC
test mux-schematic {every file that xschem/tg_mux.tcl writes equals the committed one} {
    set fresh [file join $root build unit mux_schematic]
    file delete -force $fresh
    file mkdir $fresh
    exec [info nameofexecutable] [file join $root xschem tg_mux.tcl] $fresh
    set names [lsort [lmap path [glob -directory $fresh *] {file tail $path}]]
    list $names [lmap name $names {
        set differs [catch {exec cmp -s [file join $fresh $name] [file join $root xschem $name]}]
        expr {!$differs}
    }]
} {{tg_mux.sch tg_mux.sym} {1 1}}

# PORTS
set mux_subckt ".subckt tg_mux in0 in1 sel out vdd vss\nXM1 in1 sel out vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1\n.ends\n"

test mux-ports {the ports of tg_mux in their order} {
    mux::ports $mux_subckt
} {in0 in1 sel out vdd vss}

test mux-ports-continued {ports on a continuation line and in capitals keep their order, parameters are dropped} {
    mux::ports ".SUBCKT tg_mux VSS OUT\n+ in1 in0 sel vdd w=1u\n.ENDS\n"
} {vss out in1 in0 sel vdd}

test mux-ports-missing {a subcircuit without sel fails} -body {
    mux::ports [string map {" sel " " select "} $mux_subckt]
} -returnCodes error -result {tg_mux has no port sel (ports: in0 in1 select out vdd vss)}

test mux-ports-extra {a seventh port fails} -body {
    mux::ports [string map {"vss\n" "vss sub\n"} $mux_subckt]
} -returnCodes error -result {tg_mux has port sub, the bench drives only in0, in1, sel, out, vdd, vss}

test mux-ports-repeated {a port named twice fails} -body {
    mux::ports [string map {"vss\n" "vss out\n"} $mux_subckt]
} -returnCodes error -result {tg_mux repeats a port (ports: in0 in1 sel out vdd vss out)}

test mux-ports-none {a netlist without tg_mux fails} -body {
    mux::ports [string map {tg_mux tg_mux_2} $mux_subckt]
} -returnCodes error -result {the netlist holds no .subckt tg_mux}

test mux-ports-twice {two subcircuits tg_mux fail} -body {
    mux::ports $mux_subckt$mux_subckt
} -returnCodes error -result {the netlist holds 2 subcircuits tg_mux}

# DECK
set mux_deck [split [mux::deck "mux bench, typical" header.spice cell.spice {vss out in1 in0 sel vdd}] \n]

test mux-deck-title {the deck begins with its title} {
    lindex $mux_deck 0
} {* mux bench, typical}

test mux-deck-threads {one thread, set inside the control block} {
    set at [lsearch -exact $mux_deck "set num_threads=1"]
    expr {$at > [lsearch -exact $mux_deck .control] && $at < [lsearch -exact $mux_deck .endc]}
} 1

foreach {name line} {
    header    ".include header.spice"
    cell      ".include cell.spice"
    tolerance ".option reltol=1e-6"
    vdd       "Vvdd vdd 0 {vdd}"
    level     "Vlevel level 0 0"
    sweep     "dc vlevel 0 $&top 0.005"
    in0       "Xpass_in0 vss out_in0 rest_in0 level vss vdd tg_mux"
    in1       "Xpass_in1 vss out_in1 level rest_in1 vdd vdd tg_mux"
    offset0   "Voffset_in0 level out_in0 1e-3"
    follow1   "Erest_in1 rest_in1 0 out_in1 0 1"
    written   "wrdata sweep.txt current_in0 current_in1 supply"
} {
    test mux-deck-$name "the deck holds '$line'" {
        expr {$line in $mux_deck}
    } 1
}

# SWEEP
# Each case sweeps 0 to 40 mV in 5 mV steps with a supply of 40 mV, a current of 100 uA
# reading 10 ohm.
# mux_past.txt peaks at 1.99984e-05 A on in1 at 20 mV, 50.004 ohm, and at 25 ohm on in0
# mux_inside.txt is mux_past.txt with 2.00016e-05 A there, 49.996 ohm
test mux-figures-past {a resistance just past 50 ohm is printed exactly, with each path's figures} {
    join [mux_figures mux_past.txt] \n
} [join {
    {ron_in0_ohm = 25.000} {ron_in0_worst_level_v = 0.020} {ron_in0_0v_ohm = 10.000}
    {ron_in0_half_ohm = 25.000} {ron_in0_vdd_ohm = 10.000}
    {ron_in1_ohm = 50.004} {ron_in1_worst_level_v = 0.020} {ron_in1_0v_ohm = 10.000}
    {ron_in1_half_ohm = 50.004} {ron_in1_vdd_ohm = 10.000}
    {ron_ohm = 50.004} {ron_worst_level_v = 0.020} {note: the largest on-resistance is that of in1 at 0.020 V}
} \n]

test mux-figures-inside {a resistance just inside 50 ohm is printed exactly} {
    lsearch -all -inline -glob [mux_figures mux_inside.txt] ron_ohm*
} {{ron_ohm = 49.996}}

# mux_peak_low.txt: in0 peaks at 31.25 ohm at 5 mV and 25 ohm at 30 mV, in1 at 25 ohm at 35 mV
# mux_peak_high.txt: in0 peaks at 25 ohm at 5 mV, in1 at 20 ohm at 10 mV and 31.25 ohm at 35 mV
foreach {name file expected} {
    low  mux_peak_low.txt  {{ron_ohm = 31.250} {ron_worst_level_v = 0.005} {note: the largest on-resistance is that of in0 at 0.005 V}}
    high mux_peak_high.txt {{ron_ohm = 31.250} {ron_worst_level_v = 0.035} {note: the largest on-resistance is that of in1 at 0.035 V}}
} {
    test mux-figures-peak-$name "of two unequal peaks the larger one, $name in the range, is picked" {
        lrange [mux_figures $file] end-2 end
    } $expected
}

test mux-sweep-levels {the levels and the supply of a sweep} {
    set sweep [mux::read_sweep [file join $mux_cases mux_past.txt]]
    list [llength [dict get $sweep level]] [expr {[dict get $sweep vdd] == 0.04}] [lsort [dict keys $sweep]]
} {9 1 {current_in0 current_in1 level vdd}}

# mux_missing.txt lacks the row at 15 mV, mux_short.txt the row at 40 mV
# mux_garbled.txt has "2.1O000000e-05" with a letter O in row 4, mux_empty.txt is empty
# mux_absent.txt is never written
foreach {name file message} {
    missing  mux_missing.txt {*mux_missing.txt: level 0.02 V follows 0.01 V, not one step of 0.005 V}
    short    mux_short.txt   {*mux_short.txt: the sweep ends at 0.035 V, not at vdd (0.04 V)}
    garbled  mux_garbled.txt {*mux_garbled.txt: row 4: '2.1O000000e-05' is not a number}
    empty    mux_empty.txt   {*mux_empty.txt: empty}
    absent   mux_absent.txt  {cannot read the sweep *mux_absent.txt}
    resistor mux_resistors.spice {*mux_resistors.spice: the header names '\* tg_mux stand-in:*}
} {
    test mux-sweep-$name "$file fails" -body {
        mux::read_sweep [file join $mux_cases $file]
    } -returnCodes error -match glob -result $message
}

# MEASUREMENT
test mux-resistances {offset over current} {
    mux::resistances {1e-3 2e-5 1e-4}
} {1.0 50.0 10.0}

foreach {name current} {zero 0 negative -2e-5} {
    test mux-resistances-$name "a $name current fails" -body {
        mux::resistances [list 1e-4 $current]
    } -returnCodes error -result "a current of $current A through the selected gate gives no on-resistance"
}

test mux-worst-first {of equal largest values the first level is taken} {
    mux::worst {0 0.005 0.01 0.015} {10 30 12 30}
} {30 0.005}

test mux-worst-empty {no values fail} -body {
    mux::worst {} {}
} -returnCodes error -result {0 levels for 0 resistances}

test mux-at {the value at the level nearest the target} {
    list [mux::at {0 0.005 0.01} {1 2 3} 0.0049] [mux::at {0 0.005 0.01} {1 2 3} 0.01]
} {2 3}

test mux-at-outside {a target more than half a step from every level fails} -body {
    mux::at {0 0.005 0.01} {1 2 3} 0.02
} -returnCodes error -result {no level within half a step of 0.02 V}

# RUN
# mux_resistors.spice puts 40 ohm from in0 and 45 ohm from in1 to out, its ports in another
# order; the path that is not selected carries no current, so each reads its own resistor.
test mux-run-resistors {the bench sweeps 0 to 1.2 V in 241 levels and reads each path's resistor at every level} {
    lassign [mux_bench resistors [file join $mux_cases mux_resistors.spice] [file join $mux_cases mux_header.spice]] \
        status lines message
    set sweep [mux::read_sweep [file join $root build unit mux_resistors sweep.txt]]
    list $status [lsearch -all -inline -regexp $lines {^ron_(in\d_|)ohm|^ron_in\d_(0v|half|vdd)}] $message \
        [llength [dict get $sweep level]]
} {0 {{ron_in0_ohm = 40.000} {ron_in0_0v_ohm = 40.000} {ron_in0_half_ohm = 40.000} {ron_in0_vdd_ohm = 40.000} {ron_in1_ohm = 45.000} {ron_in1_0v_ohm = 45.000} {ron_in1_half_ohm = 45.000} {ron_in1_vdd_ohm = 45.000} {ron_ohm = 45.000}} {} 241}

test mux-run-simulation-fails {the bench exits non-zero when ngspice fails} {
    lassign [mux_bench unknown [file join $mux_cases mux_unknown.spice] [file join $mux_cases mux_header.spice]] \
        status lines message
    list $status [string match {*ngspice*} $message]
} {1 1}

test mux-run-no-netlist {the bench exits non-zero without its netlist} {
    lassign [mux_bench no_netlist [file join $mux_cases mux_absent.spice] [file join $mux_cases mux_header.spice]] \
        status lines message
    list $status [string match {cannot read the netlist *mux_absent.spice*} $message]
} {1 1}
