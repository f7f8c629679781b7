package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require beltank

proc drc_errors {cell} {
    load $cell -silent
    select top cell
    drc check
    drc catchup
    return [drc list count total]
}

proc port_names {cell} {
    load $cell -silent
    set names {}
    set index [port first]
    while {$index ne "" && $index >= 0} {
        lappend names [port $index name]
        set next [port $index next]
        if {$next eq "" || $next == $index} break
        set index $next
    }
    return [lsort $names]
}

# REFUSED PARAMETERS WRITE NO CELL
set refused {
    bad_xpair_w       xpair      {type n w 0.1 l 0.13 fingers 4}
    bad_xpair_key     xpair      {type n w 10 l 0.13 fingers 4 colour red}
    bad_xpair_fingers xpair      {type n w 10 l 0.13 fingers 0}
    bad_mirror_ratio  mirror     {type p w 4 l 0.5 fingers 2 ratio 2.5}
    bad_mirror_l      mirror     {type p w 4 l 0.1 fingers 2 ratio 4}
    bad_ring_box      guard_ring {type p box {0 0 4}}
    bad_spiral_turns  spiral     {gds build/spiral/spiral_2n9.gds turns 3 w 5 s 2.1 d 90}
    bad_spiral_gds    spiral     {gds build/spiral/none.gds turns 4 w 5 s 2.1 d 90}
}
foreach {cell kind params} $refused {
    test refused-$cell "$kind refuses $params and writes no cell" {
        set failed [catch {beltank::$kind $cell $params} message]
        list $failed [string match "$kind: *" $message] [cellname list exists $cell]
    } {1 1 0}
}

# DRAWN CELLS
set drawn {
    try_xpair_n  xpair      {type n w 10 l 0.13 fingers 8 dummies 2}          {bulk d1 d2 s}
    try_xpair_p  xpair      {type p w 5 l 0.2 fingers 4 dummies 1 ring_width 0.8} {bulk d1 d2 s}
    try_xpair_bare xpair    {type n w 2 l 0.13 fingers 4 dummies 1 ring 0}    {d1 d2 s}
    try_mirror_p mirror     {type p w 4 l 0.5 fingers 2 ratio 56 dummies 2}   {bulk out ref s}
    try_mirror_n mirror     {type n w 2 l 1 fingers 4 ratio 3 dummies 1}      {bulk out ref s}
    try_ring_p   guard_ring {type p box {0 0 6 4}}                            {bulk}
    try_ring_n   guard_ring {type n box {0 0 6 4} width 1}                    {bulk}
    try_spiral   spiral     {gds build/spiral/spiral_2n9.gds turns 4 w 5 s 2.1 d 90} {la lb lc vss}
}
foreach {cell kind params ports} $drawn {
    test drawn-$cell "$kind draws $params with its ports and no Magic DRC error" {
        set summary [beltank::$kind $cell $params]
        list [lsort [dict keys [dict get $summary ports]]] [port_names $cell] [drc_errors $cell]
    } [list $ports $ports 0]
}

test spiral-placed {the PCell sits at the origin, read as it was written} {
    load try_spiral -silent
    select cell spiral_2n9_0
    set bbox [box values]
    select clear
    set bbox
} {-101.34 -1 101.34 202.68}

# OWN EXTRACTION
file mkdir build/unit
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Runs extract/spiral_cell.tcl on a cell written to build/unit, in a Magic of
# its own, and returns its exit status and its last line of its own.
proc own_extraction {cell {settings ""}} {
    global rc
    load $cell -silent
    select top cell
    gds write build/unit/$cell.gds
    set script "set cell $cell\nset gds build/unit/$cell.gds\nset out build/unit/$cell.spice\n$settings"
    append script "set work build/unit/extract_$cell\nsource extract/spiral_cell.tcl\n"
    set status [catch {exec magic -dnull -noconsole -rcfile $rc << $script 2>@1} output]
    return [list $status [said $output]]
}

proc said {output} {
    lindex [lsearch -all -inline -regexp [split $output \n] {^extract }] end
}

proc netlist {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

test extract-spiral {the spiral becomes inductor3 with shunt=0 and Magic's capacitance split 1:2:1} {
    lassign [own_extraction try_spiral] status last
    set lines [netlist build/unit/try_spiral.spice]
    set device [lsearch -inline -glob $lines {Xspiral1 *}]
    set cox {}
    foreach pin {la lc lb} {
        lappend cox [lindex [lsearch -inline -glob $lines "Cox1$pin *"] 3]
    }
    lassign $cox a c b
    list $status [lsearch -inline -glob $lines {.subckt *}] [lrange $device 1 5] [lindex $device end] \
        [expr {$a > 1e-15 && abs($c - 2 * $a) < 1e-5 * $c && $a == $b}]
} {0 {.subckt try_spiral la lb lc vss} {la lc lb vss inductor3} shunt=0 1}

test extract-unlabelled {a lead without a label stops the extraction} {
    beltank::spiral try_unlabelled {gds build/spiral/spiral_2n9.gds turns 4 w 5 s 2.1 d 90}
    box values -17.575 -6 -12.575 0
    erase labels
    lassign [own_extraction try_unlabelled] status last
    list $status $last [file exists build/unit/try_unlabelled.spice]
} {1 {extract try_unlabelled: no labelled m6 lead at spiral_2n9_0 la} 0}

test extract-no-spiral {a cell without a spiral stops the extraction} {
    lassign [own_extraction try_xpair_n] status last
    list $status $last
} {1 {extract try_xpair_n: holds no spiral of layout/spirals.txt}}

# try_xpair_n: eight fingers of 10 um a device and two dummies at each end
test extract-no-spiral-allowed {with require_spiral 0 a cell without a spiral gives Magic's netlist, its rows folded} {
    lassign [own_extraction try_xpair_n "set require_spiral 0\n"] status last
    set devices [lsearch -all -inline -regexp [netlist build/unit/try_xpair_n.spice] {^X}]
    list $status $last [llength $devices] [llength [lsearch -all -glob $devices {* w=80u l=0.13u ng=8}]] \
        [llength [lsearch -all -glob $devices {X* s s s bulk sg13_lv_nmos w=40u l=0.13u ng=4}]]
} {0 {extract try_xpair_n: 0 spirals, 0 fF of spiral metal} 3 2 1}

test extract-spiral-garbled {require_spiral other than 0 or 1 stops the extraction} {
    lassign [own_extraction try_xpair_n "set require_spiral maybe\n"] status last
    list $status $last
} {1 {extract try_xpair_n: require_spiral must be 0 or 1, not 'maybe'}}

test extract-no-gds {a missing GDS stops the extraction} {
    set status [catch {exec magic -dnull -noconsole -rcfile $rc << "set cell nocell\nsource extract/spiral_cell.tcl\n" 2>@1} output]
    list $status [said $output]
} [list 1 "extract nocell: cannot read nocell from [file join [pwd] build gds nocell.gds]"]

# PADS WITHOUT A DEVICE
# signoff's lvs refuses a schematic that holds no device, so this stands in for the
# rf_pad sample cells: Magic's extraction of the written GDS names both pad and vss, so
# neither is shorted to the other, and holds no device.
foreach cell {prim_rf_pad prim_rf_pad_2 prim_rf_pad_3} {
    test pad-nets-$cell "$cell extracts as pad and vss, apart and without a device" {
        set work [file join [pwd] build unit pad_$cell]
        file delete -force $work
        file mkdir $work
        gds readonly true
        gds read build/gds/$cell.gds
        load $cell -silent
        set here [pwd]
        cd $work
        extract all
        ext2spice -o $cell.spice
        cd $here
        set lines [netlist [file join $work $cell.spice]]
        set nodes {}
        foreach line [lsearch -all -inline -regexp $lines {^[Cc]}] {
            lappend nodes [lindex $line 1] [lindex $line 2]
        }
        set devices [lsearch -all -inline -regexp $lines {^[XxMmDdRrQq]}]
        list [lsort -unique [lsearch -all -inline -regexp $nodes {^(pad|vss)$}]] [llength $devices]
    } {{pad vss} 0}
}

# PCELLS PLACED WITH A PLAN
# rl0 is 2 um wide and 4 um long, its Metal1 pads reach 0.43 um beyond the body's ends
test pcells-placed {a PCell lands with its origin at the given place} {
    beltank::draw_with_pcells try_pcells {shapes {{m1 0 0 1000 1000}} labels {}} {{rl0 5000 2000}}
    load try_pcells -silent
    select top cell
    set children [cellname list children try_pcells]
    select cell [lindex [instance list children] 0]
    list $children [box values]
} {rl0 {5 1.57 7 9.19}}

test pcells-missing {a PCell without its GDS stops the drawing and writes no cell} {
    set failed [catch {beltank::draw_with_pcells try_pcells_none {shapes {} labels {}} {{nothing 0 0}}} message]
    list $failed [string match "beltank: no PCell 'nothing' at *" $message] [cellname list exists try_pcells_none]
} {1 1 0}

# the DRC query above must see a planted error
test drc-probe {a 0.1 um Metal1 line is an error} {
    load probe_cell -silent
    box values 0 0 0.1 2
    paint m1
    expr {[drc_errors probe_cell] > 0}
} 1

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
quit -noprompt
