# Runs signoff's vco bench (bench/vco.tcl) outside signoff, with a header written the
# way signoff writes its own, on the vco schematic or, with -tank extracted, on the vco
# schematic whose prim_tank is our extraction of that cell, and with -subcells extracted,
# whose vco_pair, vco_bias, vco_buffer and analog_pad are ours too (the top cell's own
# wiring stays the schematic's), or with -vco extracted on our extraction of the whole vco:
# tclsh study/vco_runs.tcl ?-corners PATH? ?-tank extracted? ?-subcells extracted? ?-vco extracted? FOLDER ?CORNER ...?
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench corners.tcl]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The vco netlist text with each of cells' subcircuits replaced by our extraction of that
# cell (build/extracted/CELL.spice), its ports put in the order in which the vco names them.
proc extracted_cells {root cells} {
    set vco [slurp [file join $root build schematic vco.spice]]
    set added {}
    foreach cell $cells {
        set path [file join $root build extracted $cell.spice]
        if {[catch {slurp $path} text]} {
            error "cannot read $path (make extract)"
        }
        if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> extracted]} {
            error "$path holds no .subckt $cell"
        }
        set kept {}
        set ports ""
        set inside 0
        foreach line [split $vco \n] {
            if {[regexp "^\\.subckt $cell (.*)\$" $line -> ports]} {
                set inside 1
                continue
            }
            if {$inside} {
                if {[regexp {^\.ends} $line]} {set inside 0}
                continue
            }
            lappend kept $line
        }
        if {$ports eq ""} {
            error "build/schematic/vco.spice holds no .subckt $cell"
        }
        if {[lsort [string trim $ports]] ne [lsort [string trim $extracted]]} {
            error "the extracted $cell has ports '[string trim $extracted]', the vco's has '[string trim $ports]'"
        }
        regsub -line "^(\\.subckt $cell ).*\$" $text "\\1[string trim $ports]" text
        set vco [join $kept \n]
        append added "\n$text"
    }
    return "$vco$added"
}

# The netlist text without the subcircuits other than cell (their lines dropped from .subckt
# to .ends), for a cell that holds all it needs, such as our flat extraction of the vco.
proc only_subckt {text cell} {
    set kept {}
    set inside ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {set inside $name}
        if {$inside eq "" || [string equal -nocase $inside $cell]} {lappend kept $line}
        if {[regexp -nocase {^\.ends} $line]} {set inside ""}
    }
    return [join $kept \n]
}

if {[info exists argv0] && [file normalize $argv0] ne [file normalize [info script]]} {
    return
}
set specification [file join $root signoff vco.limits.toml]
set tank schematic
set subcells schematic
set whole schematic
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -corners {set specification [lindex $argv 1]}
        -tank {set tank [lindex $argv 1]}
        -subcells {set subcells [lindex $argv 1]}
        -vco {set whole [lindex $argv 1]}
        default {error "unknown option [lindex $argv 0]"}
    }
    set argv [lrange $argv 2 end]
}
if {$tank ni {schematic extracted}} {
    error "-tank takes schematic or extracted, not '$tank'"
}
if {$subcells ni {schematic extracted}} {
    error "-subcells takes schematic or extracted, not '$subcells'"
}
if {$whole ni {schematic extracted}} {
    error "-vco takes schematic or extracted, not '$whole'"
}
if {$whole eq "extracted" && ($tank eq "extracted" || $subcells eq "extracted")} {
    error "-vco extracted takes the whole vco from its extraction, without -tank or -subcells"
}
set folder [file normalize [lindex $argv 0]]
file mkdir $folder
set netlist [file join $root build schematic vco.spice]
set cells {}
if {$tank eq "extracted"} {lappend cells prim_tank}
if {$subcells eq "extracted"} {lappend cells vco_pair vco_bias vco_buffer analog_pad}
if {$whole eq "extracted"} {lappend cells vco}
if {[llength $cells]} {
    set netlist [file join $folder vco_extracted.spice]
    set channel [open $netlist w]
    set text [extracted_cells $root $cells]
    if {$whole eq "extracted"} {set text [only_subckt $text vco]}
    puts $channel $text
    close $channel
}

set corners [corners::read $specification]
set names [lrange $argv 1 end]
if {![llength $names]} {set names [dict keys $corners]}
foreach name $names {
    dict with corners $name {}
    set run [file join $folder $name]
    file mkdir $run
    corners::environment $name [dict get $corners $name] $run $root $netlist
    puts "# $name: $process, $temp C, $vdd V, res $res, cap $cap, ind_q $ind_q, bias_scale $bias_scale"
    corners::run_bench $root vco.tcl $name
}
