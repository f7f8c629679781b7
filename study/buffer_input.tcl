# The load that vco_buffer puts on each tank node at 1.85 GHz, as a capacitance and a
# parallel resistance to ground, with the tank driven differentially and the buffer biased
# as in the vco (the core's reference diode on pgate, enb low, the pads loaded as in the
# vco bench):
# tclsh study/buffer_input.tcl NETLIST FOLDER ?CORNER ...?
# NETLIST holds .subckt vco_buffer: the schematic's or an extraction.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench corners.tcl]

namespace eval buffer_input {
    variable frequency 1.85e9
    variable drive 0.5          ;# ac volts on each tank node, in antiphase
}

# Capacitance (fF) and parallel resistance (ohm) to ground of a node driven by the real
# phasor drive (volts, negative in antiphase) whose source carries current re + j im;
# ngspice counts a source's current positive from its + terminal through it, so a load
# draws negative current. A node that draws no real current has no finite resistance.
proc buffer_input::load {re im drive} {
    variable frequency
    if {![string is double -strict $re] || ![string is double -strict $im]} {
        error "buffer_input: current '$re' '$im' is not a number"
    }
    set capacitance [expr {-$im / (2 * acos(-1) * $frequency * $drive) * 1e15}]
    if {$re == 0} {
        error "buffer_input: no real current, the node has no parallel resistance"
    }
    set resistance [expr {-$drive / $re}]
    return [list $capacitance $resistance]
}

# The instance line of vco_buffer, its nodes by port name.
proc buffer_input::instance {text} {
    if {![regexp -line {^\.subckt\s+vco_buffer\s+(.*)$} $text -> ports]} {
        error "buffer_input: the netlist holds no .subckt vco_buffer"
    }
    set nodes {tankp tankp tankn tankn pgate pgate enb 0 outp outp outn outn vddb vddb vss 0}
    set line Xbuf
    foreach port [string trim $ports] {
        if {![dict exists $nodes $port]} {
            error "buffer_input: vco_buffer has an unknown port '$port'"
        }
        append line " [dict get $nodes $port]"
    }
    return "$line vco_buffer"
}

proc buffer_input::deck {title header netlist instance reference} {
    variable frequency
    variable drive
    dict with reference {}
    set lines [list "* $title" ".include $header" ".include $netlist" $instance \
        "Vvddb vddb 0 {vdd}" \
        "Iref pgate 0 {50u * bias_scale}" \
        "Xref pgate pgate vddb vddb sg13_lv_pmos w=$w l=$l ng=$ng m=1" \
        "Vp tankp 0 dc 0.6 ac $drive" \
        "Vn tankn 0 dc 0.6 ac $drive 180" \
        "Vtee tee 0 {vdd}"]
    foreach side {p n} {
        lappend lines "Lt$side tee out$side 100n m=1" "Ct$side out$side pad$side 100p m=1" \
            "Rt$side pad$side 0 50 m=1" "Cpad$side out$side 0 100f m=1"
    }
    lappend lines ".control" "set num_threads=1" "ac lin 1 $frequency $frequency" \
        "print real(i(Vp)) imag(i(Vp)) real(i(Vn)) imag(i(Vn))" ".endc" ".end"
    return [join $lines \n]\n
}

# real and imaginary current of each source from ngspice's printed lines
proc buffer_input::currents {text} {
    set values [dict create]
    foreach source {vp vn} {
        foreach part {real imag} {
            if {![regexp -line "^$part\\(i\\($source\\)\\)\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
                error "buffer_input: ngspice printed no $part\(i\($source\)\)"
            }
            dict set values $source $part $value
        }
    }
    return $values
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv netlist folder
    if {$folder eq ""} {
        puts stderr "usage: tclsh study/buffer_input.tcl NETLIST FOLDER ?CORNER ...?"
        exit 1
    }
    set netlist [file normalize $netlist]
    set channel [open $netlist r]
    set instance [buffer_input::instance [read $channel]]
    close $channel
    source [file join $root xschem vco_sizes.tcl]
    set reference [dict create w [dict get $reference w] l [dict get $reference l] ng [dict get $reference ng]]
    set folder [file normalize $folder]
    set ::env(PDK) ihp-sg13g2
    set corners [corners::read [file join $root signoff vco.limits.toml]]
    set names [lrange $argv 2 end]
    if {![llength $names]} {set names [dict keys $corners]}
    foreach name $names {
        set run [file join $folder $name]
        file mkdir $run
        set header [corners::header $name [dict get $corners $name] $run $root]
        set deck [file join $run buffer_input.sp]
        set channel [open $deck w]
        puts -nonewline $channel [buffer_input::deck "vco_buffer input, $name" $header $netlist $instance $reference]
        close $channel
        set here [pwd]
        cd $run
        set status [catch {exec ngspice -b buffer_input.sp < /dev/null 2>@1} output]
        cd $here
        set currents [buffer_input::currents $output]
        foreach source {vp vn} node {tankp tankn} sense {1 -1} {
            lassign [buffer_input::load [dict get $currents $source real] [dict get $currents $source imag] \
                [expr {$sense * $buffer_input::drive}]] c r
            puts [format "%s.%s_cin_ff = %.1f" $name $node $c]
            puts [format "%s.%s_rin_ohm = %.0f" $name $node $r]
        }
    }
}
