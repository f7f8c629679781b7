set guard_ring_folder [file join $root build checks_cases_guard_ring]
set guard_ring_check [file join $root checks guard_ring.py]
set guard_ring_python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Exit status, printed lines and error text of one run of the check. A prefix such as
# {env -u PDK_ROOT} goes before it.
proc guard_ring_run_with {prefix args} {
    global guard_ring_folder guard_ring_check guard_ring_python
    command_run [file join $guard_ring_folder guard_ring_stderr.txt] \
        [concat $prefix [list $guard_ring_python $guard_ring_check]] {*}$args
}

proc guard_ring_run {args} {
    guard_ring_run_with {} {*}$args
}

proc guard_ring_file {name} {
    global guard_ring_folder
    return [file join $guard_ring_folder guard_ring_$name]
}

# Result of one case as {status counts faults last}: the counts line and the fault lines
# without the "guard_ring NAME: " prefix, and the last line.
proc guard_ring_case {name} {
    lassign [guard_ring_run [guard_ring_file $name.gds] $name] status lines
    set prefix "guard_ring $name: "
    set counts ""
    set faults {}
    foreach line [lrange $lines 0 end-1] {
        if {![string match "$prefix*" $line]} {
            lappend faults "stray line '$line'"
            continue
        }
        set text [string range $line [string length $prefix] end]
        if {[string match "devices *" $text]} {
            set counts $text
        } else {
            lappend faults $text
        }
    }
    list $status $counts $faults [lindex $lines end]
}

# CASES
file mkdir $guard_ring_folder
foreach path [glob -nocomplain -directory $guard_ring_folder guard_ring_*] {
    file delete $path
}

test guard-generator {the generator writes every case of the table, the nested case and two layer files} -body {
    exec $guard_ring_python [file join $root tests make_guard_ring_cases.py] \
        [file join $root tests cases guard_ring_cases.txt] $guard_ring_folder
    list [llength [glob -directory $guard_ring_folder guard_ring_*.gds]] \
        [llength [glob -directory $guard_ring_folder guard_ring_*.lyp]]
} -result {21 2}

# CLEAN
# double is inner_removed with the nmos's own p ring in place
# nested places nmos_clean twice as a subcell
# cont_across guards against KLayout's covering, which drops a tie that a Cont crosses
foreach {name description counts} {
    nmos_clean  {an nmos in a closed p ring}                         {devices 1 nmos 0 pmos, rings 1 p 0 n}
    pmos_clean  {a pmos in a closed n ring in NWell}                 {devices 0 nmos 1 pmos, rings 0 p 1 n}
    ring_only   {a ring without devices}                             {devices 0 nmos 0 pmos, rings 1 p 0 n}
    double      {an nmos and a pmos in their own rings in a p ring}  {devices 1 nmos 1 pmos, rings 2 p 1 n}
    nested      {two nmos in their rings, placed as a subcell}       {devices 2 nmos 0 pmos, rings 2 p 0 n}
    cont_across {a ring with a second Cont across its outer edge}    {devices 1 nmos 0 pmos, rings 1 p 0 n}
} {
    test guard-$name "clean: $description" {
        guard_ring_case $name
    } [list 0 $counts {} "PASS guard_ring: $name clean"]
}

# FAULTS
# A device is named by the centre of its 0.5 um channel. Every ring is 0.5 um wide, so its
# hole and its box share a centre.
foreach {name description counts faults} {
    no_ring {no ring, a tie beside the nmos}
        {devices 1 nmos 0 pmos, rings 0 p 0 n}
        {{nmos at (5.00, 4.00) um has no enclosing ring}}
    open_ring {a p ring with a 1 um gap}
        {devices 1 nmos 0 pmos, rings 0 p 0 n}
        {{nmos at (5.00, 4.00) um has no enclosing ring (the p tie around it is open)}}
    open_narrow {a p ring with a 10 nm gap}
        {devices 1 nmos 0 pmos, rings 0 p 0 n}
        {{nmos at (5.00, 4.00) um has no enclosing ring (the p tie around it is open)}}
    bare_ring {a p loop without Cont or Metal1}
        {devices 1 nmos 0 pmos, rings 0 p 0 n}
        {{nmos at (5.00, 4.00) um has no enclosing ring (the p loop around it holds no Cont under Metal1)}}
    wrong_n {an nmos in an n ring}
        {devices 1 nmos 0 pmos, rings 0 p 1 n}
        {{nmos at (5.00, 4.00) um is in an n ring at (5.00, 4.00) um, not a p ring}}
    wrong_p {a pmos in a p ring}
        {devices 0 nmos 1 pmos, rings 1 p 0 n}
        {{pmos at (5.00, 4.00) um is in a p ring at (5.00, 4.00) um, not an n ring}}
    wrong_in_good {an nmos in an n ring inside a p ring}
        {devices 1 nmos 0 pmos, rings 1 p 1 n}
        {{nmos at (10.00, 8.00) um is in an n ring at (10.00, 8.00) um, not a p ring}}
    other_well {a pmos in an n ring of another NWell}
        {devices 0 nmos 1 pmos, rings 0 p 1 n}
        {{pmos at (5.00, 4.00) um is in an n ring at (5.00, 4.00) um outside its own NWell}}
    mixed {an nmos and a pmos in one p ring}
        {devices 1 nmos 1 pmos, rings 1 p 0 n}
        {{nmos at (5.00, 4.00) um shares its ring at (10.00, 4.00) um with a pmos at (14.00, 4.00) um}
         {pmos at (14.00, 4.00) um is in a p ring at (10.00, 4.00) um, not an n ring}
         {pmos at (14.00, 4.00) um shares its ring at (10.00, 4.00) um with an nmos at (5.00, 4.00) um}}
    inner_removed {the nmos's own ring removed, the outer p ring also holds the pmos in its n ring}
        {devices 1 nmos 1 pmos, rings 1 p 1 n}
        {{nmos at (7.00, 6.00) um shares its ring at (15.00, 7.00) um with a pmos at (22.00, 7.00) um}}
    two_devices {a clean nmos, a bare nmos 20.145 um right of it}
        {devices 2 nmos 0 pmos, rings 1 p 0 n}
        {{nmos at (25.15, 4.00) um has no enclosing ring}}
    two_devices_swapped {a bare nmos, a clean nmos 30 um right of it}
        {devices 2 nmos 0 pmos, rings 1 p 0 n}
        {{nmos at (5.00, 4.00) um has no enclosing ring}}
    thick {an nmos in its p ring under ThickGateOx}
        {devices 1 nmos 0 pmos, rings 1 p 0 n}
        {{nmos at (5.00, 4.00) um is under ThickGateOx, which this check does not cover}}
    stray_gate {GatPoly over n+ in NWell}
        {devices 0 nmos 0 pmos, rings 1 p 0 n}
        {{gate at (5.00, 4.00) um is over Activ of neither nmos nor pmos}}
} {
    test guard-$name "fails: $description" {
        guard_ring_case $name
    } [list 1 $counts [lrange $faults 0 end] "FAIL guard_ring: $name"]
}

test guard-two-cells {one run over two cells fails for the failing cell only} {
    lassign [guard_ring_run [guard_ring_file nmos_clean.gds] nmos_clean \
        [guard_ring_file no_ring.gds] no_ring] status lines
    list $status [llength $lines] [lindex $lines end]
} {1 4 {FAIL guard_ring: no_ring}}

# REFUSED INPUTS
# guard_ring_missing.gds is never written
# guard_ring_garbled.gds holds bytes that are no GDS
foreach {name gds cell message} {
    missing missing    missing      {guard_ring: no GDS file *guard_ring_missing.gds}
    garbled garbled    garbled      {guard_ring: cannot read *guard_ring_garbled.gds: *}
    cell    nmos_clean no_such_cell {guard_ring: *guard_ring_nmos_clean.gds holds no cell no_such_cell}
} {
    test guard-refuse-$name "the check fails on guard_ring_$gds.gds, cell $cell" {
        lassign [guard_ring_run [guard_ring_file $gds.gds] $cell] status lines error
        list $status $lines [string match $message $error]
    } [list 1 [list "guard_ring $cell: not checked" "FAIL guard_ring: $cell"] 1]
}

# guard_ring_layers_no_thick.lyp is the kit's file without ThickGateOx.drawing
# guard_ring_layers_garbled.lyp gives NWell.drawing the source 31/O
# guard_ring_layers_missing.lyp is never written
foreach {name message} {
    no_thick {guard_ring: *guard_ring_layers_no_thick.lyp has no entry for ThickGateOx.drawing}
    garbled  {guard_ring: *guard_ring_layers_garbled.lyp: cannot parse the source '31/O' of NWell.drawing}
    missing  {guard_ring: cannot read the layer file *guard_ring_layers_missing.lyp: *}
} {
    test guard-layers-$name "the check fails with guard_ring_layers_$name.lyp" {
        lassign [guard_ring_run --layers [guard_ring_file layers_$name.lyp] \
            [guard_ring_file nmos_clean.gds] nmos_clean] status lines error
        list $status $lines [string match $message $error]
    } {1 {{FAIL guard_ring: not run}} 1}
}

test guard-no-kit {the check fails when PDK_ROOT is not set} {
    lassign [guard_ring_run_with {env -u PDK_ROOT} [guard_ring_file nmos_clean.gds] nmos_clean] status lines error
    list $status $lines $error
} {1 {{FAIL guard_ring: not run}} {guard_ring: PDK_ROOT is not set, so the kit's files cannot be found}}
