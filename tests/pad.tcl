source [file join $root bench pad.tcl]

set pad_cases [file join $root tests cases]
set pad_env [lsort -stride 2 [array get env SIGNOFF_*]]

proc pad_kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
}

proc pad_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a script with the environment variables in settings, where an empty value unsets
# one, and puts every one of them back afterwards.
proc pad_with_env {settings script} {
    set saved [dict create]
    foreach name [dict keys $settings] {
        if {[info exists ::env($name)]} {dict set saved $name $::env($name)}
    }
    try {
        dict for {name value} $settings {
            if {$value eq ""} {unset -nocomplain ::env($name)} else {set ::env($name) $value}
        }
        uplevel 1 $script
    } finally {
        foreach name [dict keys $settings] {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

# The bench as signoff runs it, in build/unit/pad_NAME; returns what it prints.
proc pad_bench {name netlist {header ""}} {
    global root pad_cases
    if {$header eq ""} {set header [file join $pad_cases pad_header.spice]}
    set folder [file join $root build unit pad_$name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join [pad_kit] .spiceinit] $folder
    set settings [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
        SIGNOFF_CORNER typical SIGNOFF_VDD 1.2 PDK ihp-sg13g2]
    pad_with_env $settings {
        exec [info nameofexecutable] [file join $root bench pad.tcl] 2>@1
    }
}

# PORTS
set pad_cap_text [pad_read [file join $pad_cases pad_cap150.spice]]

test pad-ports {the ports of analog_pad in their order} {
    pad::ports $pad_cap_text
} {pad vdd vss}

test pad-ports-continued {ports on a continuation line keep their order, parameters are dropped} {
    pad::ports ".subckt analog_pad vss\n+ pad vdd w=3u\nC1 pad vss 1f\n.ends\n"
} {vss pad vdd}

# pad_no_pad.spice names its pad port io
test pad-ports-no-pad {a subcircuit without the pad port fails} -body {
    pad::ports [pad_read [file join $pad_cases pad_no_pad.spice]]
} -returnCodes error -match glob -result {analog_pad has no port pad *}

foreach port {vdd vss} {
    test pad-ports-no-$port "a subcircuit without the $port port fails" -body {
        pad::ports [regsub -line "^(\\.subckt analog_pad .*)\\m$port\\M" $pad_cap_text {\1other}]
    } -returnCodes error -match glob -result "analog_pad has no port $port *"
}

test pad-ports-extra {a fourth port fails} -body {
    pad::ports [regsub {vss\n} $pad_cap_text "vss sub\n"]
} -returnCodes error -result {analog_pad has port sub, the bench drives only pad, vdd and vss}

test pad-ports-repeated {a port named twice fails} -body {
    pad::ports [regsub {vss\n} $pad_cap_text "vss pad\n"]
} -returnCodes error -match glob -result {analog_pad repeats a port *}

test pad-ports-other-cell {a netlist with analog_pad_2 alone fails} -body {
    pad::ports [string map {analog_pad analog_pad_2} $pad_cap_text]
} -returnCodes error -result {the netlist holds no .subckt analog_pad}

test pad-ports-twice {two subcircuits analog_pad fail} -body {
    pad::ports $pad_cap_text$pad_cap_text
} -returnCodes error -result {the netlist holds 2 subcircuits analog_pad}

test pad-ports-empty {an empty netlist fails} -body {
    pad::ports ""
} -returnCodes error -result {the netlist holds no .subckt analog_pad}

# DECK
set pad_deck [split [pad::deck "pad bench, typical" header.spice cell.spice {vss pad vdd} {dantenna dpantenna}] \n]

test pad-deck-title {the deck begins with its title} {
    lindex $pad_deck 0
} {* pad bench, typical}

test pad-deck-threads {one thread, set inside the control block} {
    set at [lsearch -exact $pad_deck "set num_threads=1"]
    expr {$at > [lsearch -exact $pad_deck .control] && $at < [lsearch -exact $pad_deck .endc]}
} 1

foreach {name line} {
    header ".include header.spice"
    cell   ".include cell.spice"
    dut    "Xdut vss pad vdd analog_pad"
    vdd    "Vvdd vdd 0 {vdd}"
    vss    "Vvss vss 0 0"
    source "Vpad pad 0 dc 0 ac 1"
} {
    test pad-deck-$name "the deck holds '$line'" {
        expr {$line in $pad_deck}
    } 1
}

test pad-deck-levels {each level of each pass clears the plots, sets the pad, runs ac and echoes its capacitance} {
    set steps {}
    foreach at [lsearch -all -glob $pad_deck {alter vpad dc = *}] {
        lappend steps [lrange $pad_deck $at-1 $at+3]
    }
    join $steps \n
} [join [concat {*}[lmap pass {cap_ff junction_ff} {
    lmap level {0 {@vvdd[dc] / 2} {@vvdd[dc]}} index {0 1 2} {
        list "destroy all" "alter vpad dc = $level" "ac lin 1 1.85e9 1.85e9" \
            "let cap = -imag(i(vpad)) / (2 * pi * 1.85e9) * 1e15" "echo \"${pass}_level$index = \$&cap\""
    }
}]] \n]

test pad-deck-altermod {the six diode models lose their series resistance between the passes, and only there} {
    set at [lsearch -exact $pad_deck "echo \"cap_ff_level2 = \$&cap\""]
    list [lrange $pad_deck $at+1 $at+7] [llength [lsearch -all -glob $pad_deck altermod*]]
} [list [concat [lmap model {darea dperim dcorner dparea dpperim dpcorner} {
    string cat "altermod $model rs = 0"
}] [list "destroy all"]] 6]

test pad-deck-altermod-one-kind {with a dpantenna alone only its three models are altered} {
    set deck [split [pad::deck "pad bench, typical" header.spice cell.spice {vss pad vdd} dpantenna] \n]
    lsearch -all -inline -glob $deck altermod*
} {{altermod dparea rs = 0} {altermod dpperim rs = 0} {altermod dpcorner rs = 0}}

# LOG
# pad_log_junction.txt is a log of the bench on a 3 um dantenna (pad_dantenna.spice) at the
# typical corner, pad_log_junction_last.txt one on a 3 um dpantenna from the pad to vdd with
# a dantenna off the pad
test pad-log {the three modelled and three junction capacitances in the order of the levels} {
    pad::read_log [file join $pad_cases pad_log_junction.txt]
} {{1.4518 1.61008 1.70032} {8.65382 7.23129 6.48666}}

# The dantenna's junction shrinks as the pad rises and the dpantenna's grows.
foreach {name file expected} {
    first pad_log_junction.txt      {1.70032 8.65382}
    last  pad_log_junction_last.txt {2.48452 7.86564}
} {
    test pad-log-largest-junction-$name "the largest level of each pass is picked, the junction's coming $name" {
        lmap values [pad::read_log [file join $pad_cases $file]] {pad::largest $values}
    } $expected
}

# pad_log.txt comes from the bench before the junction pass
# pad_log_garbled.txt has "4.O409" with a letter O for level 1
# pad_log_no_half.txt lacks the line of level 1
# pad_log_twice.txt repeats level 2 with another value
# pad_log_level3.txt has level 3 in place of level 2
# pad_log_error.txt has an ngspice error line before level 1
# pad_log_junction_garbled.txt has "7.23l29" with a letter l for junction level 1
# pad_log_junction_no_half.txt lacks the line of junction level 1
# pad_log_junction_twice.txt repeats junction level 2 with another value
# pad_log_missing.txt is never written
foreach {name file message} {
    before           pad_log.txt                  {*no line junction_ff_level0}
    garbled          pad_log_garbled.txt          {*cannot parse 'cap_ff_level1 = 4.O409'}
    no_half          pad_log_no_half.txt          {*no line cap_ff_level1}
    twice            pad_log_twice.txt            {*cap_ff level 2 appears twice}
    level3           pad_log_level3.txt           {*cannot parse 'cap_ff_level3 = 3.985'}
    error            pad_log_error.txt            {*ngspice reports 'Error: no such vector i(vpad)'}
    junction-garbled pad_log_junction_garbled.txt {*cannot parse 'junction_ff_level1 = 7.23l29'}
    junction-no-half pad_log_junction_no_half.txt {*no line junction_ff_level1}
    junction-twice   pad_log_junction_twice.txt   {*junction_ff level 2 appears twice}
    missing          pad_log_missing.txt          {cannot read the ngspice log *}
} {
    test pad-log-$name "$file fails" -body {
        pad::read_log [file join $pad_cases $file]
    } -returnCodes error -match glob -result $message
}

# LARGEST
test pad-largest-first {the largest level given first is picked} {
    pad::largest {180.5 12.25 40.75}
} 180.5

test pad-largest-last {the largest level given last is picked} {
    pad::largest {12.25 40.75 180.5}
} 180.5

test pad-largest-garbled {a capacitance that is not a number fails} -body {
    pad::largest {12.25 nan 180.5}
} -returnCodes error -result {'nan' is not a capacitance}

test pad-largest-empty {no capacitance fails} -body {
    pad::largest {}
} -returnCodes error -result {no capacitance to pick from}

# KIT DIODE
# The kit's dantenna and dpantenna are each three diodes, of the area, the perimeter and the
# corners, and each carries a series resistance rs / area. At 1.85 GHz the pad sees a junction
# capacitance C as C / (1 + (w C rs / area)^2), the modelled figure, and the junction figure
# is C itself.
set pad_diode_folder [file join $root build unit pad_diode_op]

proc pad_diode_header {} {
    global pad_diode_folder
    file mkdir $pad_diode_folder
    set header [file join $pad_diode_folder header.spice]
    set channel [open $header w]
    puts $channel ".param vdd=1.2\n.lib [file join [pad_kit] models cornerDIO.lib] dio_tt"
    close $channel
    return $header
}

# cj (or cj0), rs, m and vj of a diode model of the kit
proc pad_diode_model {name} {
    set channel [open [file join [pad_kit] models diodes.lib] r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\.model\\s+$name\\s+d\\s*\\((.*)\\)" $text -> body]} {
        error "diodes.lib holds no model $name"
    }
    set params [dict create]
    foreach item [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [string tolower $body] =]] {
        lassign [split $item =] key value
        dict set params $key $value
    }
    if {[dict exists $params cj0]} {dict set params cj [dict get $params cj0]}
    foreach key {cj rs m vj} {
        if {![dict exists $params $key] || ![measure::is_number [dict get $params $key]]} {
            error "model $name has no $key"
        }
    }
    return [dict filter $params key cj rs m vj]
}

proc pad_seen {capacitance resistance} {
    set omega [expr {2 * acos(-1) * 1.85e9}]
    expr {$capacitance / (1 + ($omega * $resistance * $capacitance) ** 2)}
}

# Capacitance in fF of a kit diode of w by l um at a reverse bias, summed as the kit's
# subcircuit counts it: area w l, perimeter 2 (w + l) and 4 corners, each cj (1 + V / vj)^-m.
# Pass cap gives what the pad sees through the series resistance, pass junction the junction.
# It leaves out the diffusion capacitance tt gd of darea. The breakdown current's conductance
# makes that 0.03 fF at 0.6 V and 0.05 fF at 1.2 V, which ngspice gives alike for an area of 1
# and of 9, so it is 0.8 % of a 3 um dantenna's junction but 10 % of a 0.78 um one's.
proc pad_diode_part {kind w l reverse pass} {
    set models [dict get {dantenna {darea dperim dcorner} dpantenna {dparea dpperim dpcorner}} $kind]
    set total 0.0
    foreach name $models area [list [expr {$w * $l}] [expr {2.0 * ($w + $l)}] 4] {
        set params [pad_diode_model $name]
        set capacitance [expr {[dict get $params cj] * $area
                               * (1 + $reverse / [dict get $params vj]) ** -[dict get $params m]}]
        if {$pass eq "cap"} {
            set capacitance [pad_seen $capacitance [expr {[dict get $params rs] / $area}]]
        }
        set total [expr {$total + 1e15 * $capacitance}]
    }
    return $total
}

# The four figures of a pass that the bench should print for a capacitor and a dantenna of
# w by l um on the pad, with vdd at 1.2 V
proc pad_expected {pass capacitance w l} {
    set prefix [dict get {cap added_cap_ff junction added_cap_junction_ff} $pass]
    set values [lmap reverse {0 0.6 1.2} {
        expr {$capacitance + [pad_diode_part dantenna $w $l $reverse $pass]}
    }]
    set expected [dict create]
    foreach name {0v half vdd} value $values {
        dict set expected ${prefix}_$name $value
    }
    dict set expected $prefix [tcl::mathfunc::max {*}$values]
    return $expected
}

# each figure further than tolerance from its expected value, as name, figure and expected
proc pad_off {figures expected tolerance} {
    set off {}
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend off [list $name none $value]
        } elseif {![bench_near [dict get $figures $name] $value $tolerance]} {
            lappend off [list $name [dict get $figures $name] $value]
        }
    }
    return $off
}

# DIODES
test pad-diodes-none {a netlist without a dantenna or dpantenna fails} -body {
    pad::diodes [pad_read [file join $pad_cases pad_no_diode.spice]]
} -returnCodes error -result {the netlist holds no dantenna or dpantenna, so there is no junction to count}

test pad-diodes-dpantenna {a netlist whose only diode is a dpantenna passes} {
    pad::diodes [pad_read [file join $pad_cases pad_dpantenna.spice]]
} dpantenna

test pad-diodes-both {the dantenna and the dpantenna of pad_cap150.spice are both found} {
    pad::diodes $pad_cap_text
} {dantenna dpantenna}

foreach {name text} {
    ports    ".subckt analog_pad pad vdd vss\nXD1 vss\n+ pad dantenna\n+ l=3u w=3u\n.ends\n"
    model    ".subckt analog_pad pad vdd vss\nXD1 vss pad\n+ dantenna l=3u w=3u\n.ends\n"
    capitals ".SUBCKT analog_pad pad vdd vss\nXD1 VSS PAD DANTENNA L=3U W=3U\n.ENDS\n"
} {
    test pad-diodes-continued-$name "an instance over continuation lines or in capitals is found: [string map {\n { | }} $text]" {
        pad::diodes $text
    } dantenna
}

test pad-diodes-look-alike {a comment, a plain diode and a parameter named dantenna are not instances} -body {
    pad::diodes ".subckt analog_pad pad vdd vss\n* XD1 vss pad dantenna\nD1 vss pad dantenna\nXR1 pad vss rppd w=0.5u l=dantenna\n.ends\n"
} -returnCodes error -match glob -result {the netlist holds no dantenna or dpantenna*}

# RUN
set pad_names {added_cap_ff_0v added_cap_ff_half added_cap_ff_vdd added_cap_ff}
set pad_junction_names {added_cap_junction_ff_0v added_cap_junction_ff_half added_cap_junction_ff_vdd added_cap_junction_ff}

# The bench prints four digits, 0.1 fF at 150 fF. The dantenna adds 0.14 to 0.15 fF to the
# modelled figures and 0.48 to 0.63 fF to the junction figures.
test pad-run-cap150 {150 fF and a 0.78 um dantenna from pad to vss read 150 fF and the diode's hand part within 0.1 fF at every level of both passes} {
    set figures [bench_figures [pad_bench cap150 [file join $pad_cases pad_cap150.spice] [pad_diode_header]]]
    list [dict keys $figures] [pad_off $figures [pad_expected cap 150 0.78 0.78] 0.1] \
        [pad_off $figures [pad_expected junction 150 0.78 0.78] 0.1]
} [list [concat $pad_names $pad_junction_names] {} {}]

test pad-run-resistor {1 kohm and a 0.78 um dantenna from pad to vss read the diode's hand part alone, within 5 % modelled and 2 % and 0.06 fF as a junction} {
    set figures [bench_figures [pad_bench resistor [file join $pad_cases pad_resistor.spice] [pad_diode_header]]]
    set modelled [pad_expected cap 0 0.78 0.78]
    set junction [pad_expected junction 0 0.78 0.78]
    list [pad_off $figures $modelled [expr {0.05 * [dict get $modelled added_cap_ff]}]] \
        [pad_off $figures $junction [expr {0.02 * [dict get $junction added_cap_junction_ff] + 0.06}]]
} {{} {}}

test pad-run-no-diode {the bench fails on a netlist without a dantenna or dpantenna} -body {
    pad_bench no_diode [file join $pad_cases pad_no_diode.spice] [pad_diode_header]
} -returnCodes error -match glob -result {*the netlist holds no dantenna or dpantenna, so there is no junction to count*}

# ngspice keeps only the models that an instance uses, so the bench alters only those.
foreach {name file} {dantenna pad_diode.spice dpantenna pad_dpantenna.spice} {
    test pad-run-$name-alone "the bench runs on $file, whose only diode is a 3 um $name" {
        if {[catch {pad_bench ${name}_alone [file join $pad_cases $file] [pad_diode_header]} output]} {
            error [lindex [split $output \n] 0]
        }
        dict keys [bench_figures $output]
    } [concat $pad_names $pad_junction_names]
}

test pad-run-no-pad {the bench fails on a netlist without the pad port} -body {
    pad_bench no_pad [file join $pad_cases pad_no_pad.spice]
} -returnCodes error -match glob -result {*analog_pad has no port pad *}

# pad_missing.spice is never written
test pad-run-no-netlist {the bench fails on a missing netlist} -body {
    pad_bench no_netlist [file join $pad_cases pad_missing.spice]
} -returnCodes error -match glob -result {*cannot read the netlist *}

test pad-run-no-header {the bench fails when ngspice cannot read the header} -body {
    pad_bench no_header [file join $pad_cases pad_cap150.spice] [file join $pad_cases pad_missing.spice]
} -returnCodes error -match glob -result {*ngspice failed: *}

test pad-run-no-folder {the bench fails without SIGNOFF_DIR} -body {
    pad_with_env {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cell.spice SIGNOFF_CORNER typical SIGNOFF_DIR ""} {
        pad::run
    }
} -returnCodes error -result {SIGNOFF_DIR is not set: signoff runs this bench}

# DANTENNA
# One 3 um by 3 um dantenna from pad to vss, in the kit's typical diode corner
proc pad_dantenna_figures {} {
    global pad_cases pad_dantenna_figures
    if {![info exists pad_dantenna_figures]} {
        set pad_dantenna_figures [bench_figures [pad_bench dantenna [file join $pad_cases pad_dantenna.spice] [pad_diode_header]]]
    }
    return $pad_dantenna_figures
}

# Junction capacitance cd and area of each diode of the dantenna, as ngspice reports them at 0 V
proc pad_diode_op {} {
    global pad_cases pad_diode_folder pad_diode_devices
    if {[info exists pad_diode_devices]} {return $pad_diode_devices}
    set header [pad_diode_header]
    set lines [list "* dantenna at 0 V" ".include $header" ".include [file join $pad_cases pad_dantenna.spice]" \
        "Xdut pad vdd vss analog_pad" "Vvdd vdd 0 {vdd}" "Vvss vss 0 0" "Vpad pad 0 0" \
        ".control" "set num_threads=1" "op"]
    foreach diode {d1 d2 d3} {
        lappend lines "print @d.xdut.xd1.$diode\[cd\] @d.xdut.xd1.$diode\[area\]"
    }
    lappend lines ".endc" ".end"
    set channel [open [file join $pad_diode_folder op.sp] w]
    puts $channel [join $lines \n]
    close $channel
    file copy -force [file join [pad_kit] .spiceinit] $pad_diode_folder

    set here [pwd]
    cd $pad_diode_folder
    try {
        pad_with_env {PDK ihp-sg13g2} {exec ngspice -b op.sp < /dev/null > op.txt 2>@1}
    } finally {
        cd $here
    }
    set channel [open [file join $pad_diode_folder op.txt] r]
    set text [read $channel]
    close $channel
    set devices [dict create]
    foreach {- diode key value} [regexp -all -inline -line {^@d\.xdut\.xd1\.(d\d)\[(\w+)\] = (\S+)$} $text] {
        dict set devices $diode $key $value
    }
    foreach diode {d1 d2 d3} {
        foreach key {cd area} {
            if {![dict exists $devices $diode $key] || ![measure::is_number [dict get $devices $diode $key]]} {
                error "op.txt gives no $key for $diode"
            }
        }
    }
    set pad_diode_devices $devices
    return $devices
}

test pad-diode-hand {a dantenna at 0 V against the hand value from the model within 5 %} {
    set expected [pad_diode_part dantenna 3 3 0 cap]
    bench_near [dict get [pad_dantenna_figures] added_cap_ff_0v] $expected [expr {0.05 * $expected}]
} 1

test pad-diode-op {a dantenna at 0 V against the capacitances from op within 5 %} {
    set expected 0.0
    dict for {diode device} [pad_diode_op] {
        set name [dict get {d1 darea d2 dperim d3 dcorner} $diode]
        set resistance [expr {[dict get [pad_diode_model $name] rs] / [dict get $device area]}]
        set expected [expr {$expected + 1e15 * [pad_seen [dict get $device cd] $resistance]}]
    }
    bench_near [dict get [pad_dantenna_figures] added_cap_ff_0v] $expected [expr {0.05 * $expected}]
} 1

# JUNCTION
foreach {level reverse} {0v 0 vdd 1.2} {
    test pad-junction-hand-$level "a dantenna at $reverse V reverse against cj (1 + V / vj)^-m from the model within 2 %" {
        set expected [pad_diode_part dantenna 3 3 $reverse junction]
        bench_near [dict get [pad_dantenna_figures] added_cap_junction_ff_$level] $expected [expr {0.02 * $expected}]
    } 1
}

test pad-junction-largest {the junction figure is the largest level, the dantenna's at 0 V} {
    set figures [pad_dantenna_figures]
    expr {[dict get $figures added_cap_junction_ff] == [dict get $figures added_cap_junction_ff_0v]
          && [dict get $figures added_cap_junction_ff_0v] > [dict get $figures added_cap_junction_ff_vdd]}
} 1

# Capacitors trimmed against the dantenna's 8.65 fF at 0 V put the junction figure 0.5 fF to
# either side of our 150 fF limit. The bench prints the figure and judges nothing.
foreach {name capacitance above} {over 141.85 1 under 140.85 0} {
    test pad-junction-$name "$capacitance fF and a 3 um dantenna print a junction figure of both within 0.1 fF, [expr {$above ? "above" : "below"}] 150 fF" {
        set figures [bench_figures [pad_bench junction_$name [file join $pad_cases pad_junction_$name.spice] [pad_diode_header]]]
        set figure [dict get $figures added_cap_junction_ff]
        list [bench_near $figure [expr {$capacitance + [pad_diode_part dantenna 3 3 0 junction]}] 0.1] \
            [expr {$figure > 150}]
    } [list 1 $above]
}

test pad-run-env-restored {the runs leave the SIGNOFF variables as they found them} {
    lsort -stride 2 [array get env SIGNOFF_*]
} $pad_env

foreach name {cap150 resistor no_diode dantenna_alone dpantenna_alone no_pad no_netlist no_header
              dantenna junction_over junction_under diode_op} {
    file delete -force [file join $root build unit pad_$name]
}
