# printf 'set cell NAME\nsource extract/spiral_cell.tcl\n' | magic -dnull -noconsole -rcfile MAGICRC
# gds, out and work may be set too; they default to build/gds/NAME.gds,
# build/extracted/NAME.spice and build/extract/NAME. With require_spiral 0 a cell without a
# spiral is extracted too, as Magic's netlist with its finger rows folded.
lappend auto_path [file join [pwd] lib]
package require beltank

proc stop {message} {
    global cell
    puts stderr "extract $cell: $message"
    exit 1
}

# A value as ext2spice writes it (28.7f, 1.2e-15), in farads.
proc farads {text} {
    if {![regexp {^([-+0-9.eE]+)([afpnum]?)$} $text -> number unit]} {
        stop "cannot read the value '$text'"
    }
    set scale [dict create "" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    return [expr {$number * [dict get $scale $unit]}]
}

# Element lines of an ext2spice netlist, and its substrate node.
proc netlist_lines {path} {
    if {[catch {open $path} channel]} {
        stop "ext2spice wrote no $path"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || [string match -nocase .* $line]} continue
        if {![regexp {^[A-Za-z]} $line]} {
            stop "cannot read the line '$line' of $path"
        }
        # ext2spice marks a net without a diffusion as '**FLOATING', which ngspice cannot read
        regsub {\s*\*\*FLOATING$} $line {} line
        lappend lines [beltank::fold_fingers $line]
    }
    close $channel
    return $lines
}

proc substrate_node {ext} {
    set channel [open $ext]
    set text [read $channel]
    close $channel
    if {![regexp -line {^substrate "([^"]+)"} $text -> node]} {
        stop "$ext names no substrate node"
    }
    return $node
}

proc ports_of {ext} {
    set channel [open $ext]
    set found {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^port "([^"]+)" ([0-9]+) } $line -> name index]} {
            lappend found [list $index $name]
        }
    }
    close $channel
    if {![llength $found]} {
        stop "$ext holds no port"
    }
    return [lmap pair [lsort -integer -index 0 $found] {lindex $pair 1}]
}

proc extract_here {name} {
    extract all
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice -o $name.spice
    return [netlist_lines $name.spice]
}

if {![info exists cell]} {
    puts stderr "extract: set cell before sourcing extract/spiral_cell.tcl"
    exit 2
}
set root [pwd]
if {![info exists require_spiral]} {
    set require_spiral 1
}
if {$require_spiral ni {0 1}} {
    stop "require_spiral must be 0 or 1, not '$require_spiral'"
}
foreach {name value} [list gds build/gds/$cell.gds out build/extracted/$cell.spice work build/extract/$cell] {
    if {![info exists $name]} {
        set $name $value
    }
    # the extraction runs in $work
    set $name [file normalize [set $name]]
}
set spirals [beltank::spiral_table layout/spirals.txt]
file delete -force $work
file mkdir $work [file dirname $out]
gds readonly true
if {![file readable $gds] || [catch {gds read $gds}] || [cellname list exists $cell] eq "0"} {
    stop "cannot read $cell from $gds"
}
load $cell -silent

# SPIRALS IN THE TOP CELL
set placed {}
set children [cellname list children $cell]
dict for {name params} $spirals {
    if {[cellname list exists $name] eq "0"} continue
    if {$name ni $children} {
        stop "$name must be placed in the top cell"
    }
    set plan [beltank::spiral_plan $params]
    lassign [dict get $plan outline] x0 - x1 y1
    foreach instance [cellname list instances $name] {
        select cell $instance
        lassign [box values] bx0 by0 bx1 by1
        set width [expr {round(($bx1 - $bx0) * 1000)}]
        set height [expr {round(($by1 - $by0) * 1000)}]
        if {$width != $x1 - $x0 || $height != $y1 - $beltank::spiral::pin_low} {
            stop "$instance is turned; only upright spirals are read"
        }
        set origin [list [expr {round($bx0 * 1000) - $x0}] [expr {round($by0 * 1000) - $beltank::spiral::pin_low}]]
        lappend placed [dict create instance $instance name $name plan $plan origin $origin]
    }
}
select clear
if {![llength $placed] && $require_spiral} {
    stop "holds no spiral of layout/spirals.txt"
}

# WIRING WITHOUT THE SPIRALS
set wired {}
foreach spiral $placed {
    select cell [dict get $spiral instance]
    delete
}
foreach spiral $placed {
    lassign [dict get $spiral origin] ox oy
    set nets {}
    dict for {pin rect} [dict get $spiral plan pins] {
        lassign $rect layer x0 y0 x1 y1
        set probe [list [expr {$ox + $x0}] [expr {$oy + $y0 - 500}] [expr {$ox + $x1}] [expr {$oy + $y0}]]
        box values {*}[lmap value $probe {beltank::um $value}]
        select area $layer
        if {[catch {getnode} net] || $net eq "" || [regexp {[#/]} $net]} {
            stop "no labelled $layer lead at [dict get $spiral instance] $pin"
        }
        dict set nets $pin [string trim $net]
        select clear
    }
    lappend wired [dict set spiral nets $nets]
}
cd $work
extract do local
set wiring [extract_here $cell]
set substrate [substrate_node $cell.ext]

# MAGIC'S CAPACITANCE OF EACH SPIRAL'S METAL, ALONE AND LABELLED
set bodies [dict create]
foreach spiral $wired {
    set name [dict get $spiral name]
    if {[dict exists $bodies $name]} continue
    load body_$name -silent
    box values 0 0 0 0
    getcell $name child 0 0 parent 0 0
    lassign [dict get $spiral plan pins lc] layer x0 y0 x1 y1
    box values [beltank::um $x0] [beltank::um $y0] [beltank::um $x1] 0
    label spiral c $layer
    select top cell
    flatten flat_$name
    load flat_$name -silent
    set total 0.0
    foreach line [extract_here flat_$name] {
        lassign $line element a b value
        if {[string match {[Cc]*} $element] && "spiral" in [list $a $b]} {
            set total [expr {$total + [farads $value]}]
        }
    }
    if {$total <= 0} {
        stop "Magic finds no capacitance on the metal of $name"
    }
    dict set bodies $name $total
}

# NETLIST
set ports [ports_of $cell.ext]
set lines [list "* $cell, extracted by the project with extract/spiral_cell.tcl" \
    "* Magic's extraction with the spirals taken out; each spiral is inductor3 with shunt=0," \
    "* and Magic's capacitance of its metal on the substrate network of models/spiral.lib." \
    ".subckt $cell [join $ports]"]
if {![llength $placed]} {
    set lines [list "* $cell, extracted by the project with extract/spiral_cell.tcl" \
        "* Magic's extraction with its finger rows folded; the cell holds no spiral." \
        ".subckt $cell [join $ports]"]
}
lappend lines {*}$wiring
set number 0
foreach spiral $wired {
    incr number
    set name [dict get $spiral name]
    set nets [dict get $spiral nets]
    set plan [dict get $spiral plan]
    set model [beltank::spiral_model $plan]
    set size {}
    foreach key {w s d} {
        lappend size "$key=[format %.6g [expr {[dict get $plan $key] * 1e-9}]]"
    }
    lappend lines "Xspiral$number [dict get $nets la] [dict get $nets lc] [dict get $nets lb] $substrate inductor3 [join $size] nr_r=[dict get $plan turns] shunt=0"
    set body [dict get $bodies $name]
    foreach pin {la lc lb} share {0.25 0.5 0.25} {
        set node spiral${number}_$pin
        lappend lines \
            [format "Cox%d%s %s %s %.6g" $number $pin [dict get $nets $pin] $node [expr {$body * $share}]] \
            [format "Rsub%d%s %s %s %.6g" $number $pin $node $substrate [dict get $model rsub $pin]] \
            [format "Csub%d%s %s %s %.6g" $number $pin $node $substrate [dict get $model csub $pin]]
    }
}
lappend lines ".ends $cell" ""
set channel [open $out w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "extract $cell: [llength $wired] spirals, [format %.4g [expr {[tcl::mathop::+ {*}[dict values $bodies]] * 1e15}]] fF of spiral metal"
quit -noprompt
