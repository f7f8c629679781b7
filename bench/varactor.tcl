namespace eval varactor {
    variable eps0 8.8541878e-12
    variable epsr_ox 3.9                ;# epsroxo of both lv models

    # Oxide from toxo of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp (sg13g2_moslv_parm.lib,
    # mos_tt factor 1). The model's uo (0.0456 and 0.0172 m2/Vs) gave 1.8 and 3.2 times
    # less channel resistance than the model itself at 0.2 V overdrive, because PSP degrades
    # it well before strong inversion. mu is therefore the peak field-effect mobility that
    # study/varactor_rs.sp prints for a 2.5 um by 0.5 um finger at tt and 27 C.
    variable models {
        sg13_lv_nmos {toxo 2.2404e-9 mu 0.0256}
        sg13_lv_pmos {toxo 1.9704e-9 mu 0.00555}
    }

    # RSNRSIL, salicided n+ GatPoly, target of SG13G2_os_process_spec.pdf rev 1.2 section 2.7
    variable rsh_gate 7.0

    # The gate crosses threshold near mid-tune, where the channel conductance is lowest.
    # With the gate at threshold the mean overdrive over the inverted half cycle is 2/pi
    # of the peak swing, so 0.2 V is pessimistic for any swing above 0.32 V peak.
    variable overdrive 0.2

    # valid range of both lv models, in m
    variable finger_min 0.15e-6
    variable finger_max 10e-6
    variable length_min 0.13e-6
    variable length_max 10e-6

    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

proc varactor::fail {message} {
    throw {VARACTOR INPUT} $message
}

proc varactor::micron {metre} {
    return [format %.6g [expr {$metre * 1e6}]]
}

# CALCULATION
# Both ends of each finger's channel sit on tune, so the distributed channel gives
# R / 12. The gate of each finger is taken as contacted at one end (Wf / 3L). The kit's
# KLayout PCell leaves the gate uncontacted and Magic's generator contacts both ends by
# default, which would give a quarter of this, so one end is the pessimistic case.
proc varactor::series_r {w l ng {vov ""} {model sg13_lv_nmos}} {
    variable eps0
    variable epsr_ox
    variable models
    variable rsh_gate
    variable overdrive
    variable finger_min
    variable finger_max
    variable length_min
    variable length_max

    if {$vov eq ""} {set vov $overdrive}
    foreach name {w l ng vov} {
        if {[catch {value [set $name]} number]} {fail "$name = '[set $name]' is not a number"}
        set $name $number
    }
    if {$ng < 1 || $ng != floor($ng)} {fail "ng = $ng must be a whole number of at least 1"}
    if {$vov <= 0} {fail "vov = $vov must be above 0 V"}
    if {![dict exists $models $model]} {fail "no constants for model '$model'"}

    set finger [expr {double($w) / $ng}]
    set slack 1e-9
    if {$finger < $finger_min * (1 - $slack) || $finger > $finger_max * (1 + $slack)} {
        fail "finger width w / ng = [micron $finger] um is outside [micron $finger_min] to [micron $finger_max] um"
    }
    if {$l < $length_min * (1 - $slack) || $l > $length_max * (1 + $slack)} {
        fail "l = [micron $l] um is outside [micron $length_min] to [micron $length_max] um"
    }

    set cox [expr {$epsr_ox * $eps0 / [dict get $models $model toxo]}]
    set mu [dict get $models $model mu]
    set rch [expr {$l / (12.0 * $finger * $mu * $cox * $vov) / $ng}]
    set rg [expr {$rsh_gate * $finger / (3.0 * $l) / $ng}]
    return [dict create rch $rch rg $rg total [expr {$rch + $rg}]]
}

# NETLIST
# A SPICE number with an optional scale factor, in SI units.
proc varactor::value {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$} \
            $text -> mantissa scale]} {
        return -code error "not a number"
    }
    if {$scale eq ""} {return [expr {double($mantissa)}]}
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

# The kit's resistors that bias a varactor's gate
namespace eval varactor {
    variable resistor_models {rppd rsil rhigh}
}

# Every sg13_lv_nmos or sg13_lv_pmos instance with drain and source on tune and its gate on
# a resistor of the same subcircuit (an R element or one of the kit's resistors), as a dict
# of name, model, nodes, parameter text, the last physical line of the instance and the
# line and columns of its gate. The tied-off dummies of an extraction, with drain and source
# on one rail, are not varactors.
proc varactor::instances {text} {
    variable resistor_models
    set lines [split $text \n]

    # statements as lists of physical lines
    # Blank and comment lines do not end a continued statement, as in ngspice.
    set statements {}
    set index 0
    foreach line $lines {
        switch -glob -- [string trimleft $line] {
            "" - "[*]*" {}
            "+*" {
                if {[llength $statements]} {lset statements end end+1 $index}
            }
            default {lappend statements [list $index]}
        }
        incr index
    }

    # each statement's words and tokens, with its subcircuit scope
    set parsed {}
    set scope 0
    set control 0
    set resistors [dict create]
    foreach statement $statements {
        set tokens {}
        foreach physical $statement {
            set line [lindex $lines $physical]
            regexp -indices {^\s*\+?} $line lead
            set start [expr {[lindex $lead 1] + 1}]
            set body [regsub {(;|(^|\s)\$(\s|$)).*$} [string range $line $start end] {}]
            foreach range [regexp -all -indices -inline {[^\s\r]+} $body] {
                lassign $range first last
                lappend tokens [list $physical [expr {$start + $first}] [expr {$start + $last}] \
                    [string range $body $first $last]]
            }
        }
        set words [lmap token $tokens {lindex $token 3}]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".control"} {set control 1}
        if {$head eq ".endc"} {set control 0}
        if {$control} continue
        if {$head in {.subckt .ends}} {incr scope}
        lappend parsed [list $scope $statement $tokens $words]

        # resistor terminals: an R element's first two nodes, or an instance of the kit's
        # resistors, whose model is the word before its first parameter
        set terminals {}
        if {[string match r* $head] && [llength $words] >= 3} {
            set terminals [lrange $words 1 2]
        } elseif {[string match x* $head]} {
            set first [lsearch -glob $words *=*]
            set model [string tolower [lindex $words [expr {$first < 0 ? "end" : $first - 1}]]]
            if {$model in $resistor_models && [llength $words] >= 4} {
                set terminals [lrange $words 1 2]
            }
        }
        foreach node $terminals {
            dict set resistors $scope [string tolower $node] 1
        }
    }

    set found {}
    foreach item $parsed {
        lassign $item scope statement tokens words
        set head [string tolower [lindex $words 0]]
        if {[llength $words] < 6 || ![string match x* $head]} continue
        set model [string tolower [lindex $words 5]]
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} continue
        lassign [lrange $words 1 4] drain gate source bulk
        if {![string equal -nocase $drain tune] || ![string equal -nocase $source tune]} continue
        if {[string equal -nocase $gate tune]} continue
        if {![dict exists $resistors $scope [string tolower $gate]]} continue

        lappend found [dict create name [lindex $words 0] model $model \
            drain $drain gate $gate source $source bulk $bulk \
            parameters [join [lrange $words 6 end]] \
            gate_at [lrange [lindex $tokens 2] 0 2] last_line [lindex $statement end]]
    }
    return $found
}

proc varactor::count {text} {
    return [llength [instances $text]]
}

# Each varactor with its sizes and series resistance.
proc varactor::devices {text {vov ""}} {
    set result {}
    foreach device [instances $text] {
        set name [dict get $device name]
        if {[string match -nocase "*_${name}_rs" [dict get $device gate]]} {
            fail "$name: gate [dict get $device gate] already holds its series resistor"
        }

        set parameters [dict create m 1]
        set pairs [regsub -all {\s*=\s*} [dict get $device parameters] =]
        foreach pair [regexp -all -inline {\S+} $pairs] {
            if {![regexp {^([^=]+)=(.*)$} $pair -> key raw]} continue
            set key [string tolower $key]
            if {$key ni {w l ng m}} continue
            if {[catch {value $raw} number]} {
                fail "$name: $key = '$raw' is not a number"
            }
            dict set parameters $key $number
        }
        # Magic's extraction writes one finger a device, repeated with m, and no ng
        if {![dict exists $parameters ng]} {dict set parameters ng 1}
        foreach key {w l} {
            if {![dict exists $parameters $key]} {fail "$name: $key is missing"}
        }
        dict with parameters {}
        if {$m < 1 || $m != floor($m)} {fail "$name: m = $m must be a whole number of at least 1"}

        if {[catch {series_r $w $l $ng $vov [dict get $device model]} resistance]} {
            fail "$name: $resistance"
        }
        set share [dict map {key ohm} $resistance {expr {$ohm / $m}}]
        lappend result [dict merge $device [dict create w $w l $l ng [expr {int($ng)}] m [expr {int($m)}]] $share]
    }
    return $result
}

# The gate of each varactor moves to its own node, with the series resistor from the
# old gate node placed after the instance.
proc varactor::insert_series {text {vov ""}} {
    set lines [split $text \n]
    set after [dict create]
    foreach device [devices $text $vov] {
        dict with device {
            lassign $gate_at line_index first last
            set inner ${gate}_${name}_rs
            lset lines $line_index [string replace [lindex $lines $line_index] $first $last $inner]
            dict lappend after $last_line [format "Rrs_%s %s %s %.4g" $name $gate $inner $total]
        }
    }

    set result {}
    set index 0
    foreach line $lines {
        lappend result $line
        if {[dict exists $after $index]} {lappend result {*}[dict get $after $index]}
        incr index
    }
    return [join $result \n]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh bench/varactor.tcl IN OUT ?vov?"
        exit 2
    }
    lassign $argv input output vov
    if {[catch {
        set channel [open $input]
        set text [read $channel]
        close $channel
        set netlist [varactor::insert_series $text $vov]
        set channel [open $output w]
        puts -nonewline $channel $netlist
        close $channel
    } message]} {
        puts stderr "varactor: $message"
        exit 1
    }
    foreach device [varactor::devices $text $vov] {
        dict with device {
            puts [format "%s w=%g l=%g ng=%d rch=%.4g rg=%.4g total=%.4g" $name $w $l $ng $rch $rg $total]
        }
    }
}
