set latchup_folder [file join $root build checks_cases]
set latchup_check [file join $root checks latchup.py]
set latchup_python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set latchup_below [file join $latchup_folder latchup_limit_below.gds]

# Exit status, printed lines and error text of one run of the check.
proc latchup_run {args} {
    global latchup_folder latchup_check latchup_python
    command_run [file join $latchup_folder latchup_stderr.txt] [list $latchup_python $latchup_check] {*}$args
}

# Result of one case as {figure-or-text area status verdict}, where verdict is the first
# word of the last line.
proc latchup_case {name} {
    global latchup_folder
    lassign [latchup_run [file join $latchup_folder latchup_$name.gds] $name] status lines
    set line [lsearch -inline -glob $lines "latchup $name *"]
    set result [string range $line [string length "latchup $name "] end]
    set area ""
    regexp {^largest (\S+) um area (.*)$} $result -> result area
    list $result $area $status [lindex [lindex $lines end] 0]
}

# The printed figure, or the expected one where the two agree within 3 nm.
proc latchup_figure {printed expected} {
    if {[string is double -strict $printed] && abs($printed - $expected) <= 0.003} {
        return $expected
    }
    return $printed
}

# CASES
foreach path [glob -nocomplain -directory $latchup_folder latchup_*] {
    file delete $path
}

test latchup-generator {the generator writes every case of the table} -body {
    exec $latchup_python [file join $root tests make_latchup_cases.py] \
        [file join $root tests cases latchup_cases.txt] $latchup_folder
    llength [glob -directory $latchup_folder latchup_*.gds]
} -result 18

# FIGURES
# diagonal: the far corner (14, 13) of the area to the tie corner (2, 2) is
# sqrt(12^2 + 11^2) = sqrt(265) = 16.279 um
foreach {name description figure status} {
    limit_below       {far end 19.99 um from the tie}           19.990 0
    limit_exact       {far end exactly 20 um from the tie}      20.000 0
    limit_above       {far end 20.01 um from the tie}           20.010 1
    long_area         {near end 5 um and far end 25 um away}    25.000 1
    diagonal          {Euclidean distance to a tie corner}      16.279 0
    between           {farthest point midway between two ties}  19.000 0
    nwell             {N+ inside NWell 40 um away is left out}  8.000  0
    gate_end          {N+ under GatPoly is left out}            17.000 0
    far_tie           {uncontacted p+ beside the area is no tie} 26.000 1
    edge_cont         {a tie with a whole Cont and one across its edge is a tie} 8.000 0
} {
    test latchup-$name $description {
        lassign [latchup_case $name] result area code verdict
        list [latchup_figure $result $figure] $code $verdict
    } [list $figure $status [expr {$status ? "FAIL" : "PASS"}]]
}

# two_areas lists the 12 um area first and has the 18 um area on the left,
# two_areas_swapped lists the 18 um area first and has it on the right
foreach {name area} {
    two_areas         {-18.000 0.000 -14.000 2.000}
    two_areas_swapped {16.000 0.000 20.000 2.000}
} {
    test latchup-$name "areas 12 um and 18 um from the tie ($name): the 18 um area is reported" {
        lassign [latchup_case $name] result printed code verdict
        list [latchup_figure $result 18] $printed $code $verdict
    } [list 18 $area 0 PASS]
}

foreach {name description result status} {
    pmos_only   {a cell without N+ outside NWell passes}  {no N+ area outside NWell} 0
    uncontacted {p+ without a Cont is no tie}            {no substrate tie}         1
    bare_cont   {p+ with a Cont and no Metal1 is no tie} {no substrate tie}         1
} {
    test latchup-$name $description {
        lrange [latchup_case $name] 0 3
    } [list $result {} $status [expr {$status ? "FAIL" : "PASS"}]]
}

test latchup-two-cells {one run over two cells fails for the cell above the limit} {
    lassign [latchup_run $latchup_below limit_below \
        [file join $latchup_folder latchup_limit_above.gds] limit_above] status lines
    list $status [llength $lines] [lindex $lines end]
} {1 3 {FAIL latchup: limit_above}}

# REFUSED INPUTS
# latchup_missing.gds is never written
# latchup_garbled.gds holds bytes that are no GDS
# latchup_empty.gds holds a cell named empty without shapes
# latchup_no_area.gds holds pSD and a path of zero width on Activ
foreach {name gds cell message} {
    missing latchup_missing     missing      {latchup: no GDS file *latchup_missing.gds}
    garbled latchup_garbled     garbled      {latchup: cannot read *latchup_garbled.gds: *}
    empty   latchup_empty       empty        {latchup: cell empty in *latchup_empty.gds holds no shapes}
    no_area latchup_no_area     no_area      {latchup: no_area: Activ.drawing has shapes but no area}
    cell    latchup_limit_below no_such_cell {latchup: *latchup_limit_below.gds holds no cell no_such_cell}
} {
    test latchup-refuse-$name "the check fails on $gds.gds, cell $cell" {
        lassign [latchup_run [file join $latchup_folder $gds.gds] $cell] status lines error
        list $status [lindex $lines end] [string match $message $error]
    } [list 2 "FAIL latchup: $cell" 1]
}

# latchup_layers_no_cont.lyp lacks Cont.drawing
# latchup_layers_garbled.lyp gives Cont.drawing the source 6/O
# latchup_layers_missing.lyp is never written
foreach {name message} {
    no_cont {latchup: *latchup_layers_no_cont.lyp has no entry for Cont.drawing}
    garbled {latchup: *latchup_layers_garbled.lyp: cannot parse the source '6/O' of Cont.drawing}
    missing {latchup: cannot read the layer file *latchup_layers_missing.lyp: *}
} {
    test latchup-layers-$name "the check fails with latchup_layers_$name.lyp" {
        set layers [file join $root tests cases latchup_layers_$name.lyp]
        lassign [latchup_run --layers $layers $latchup_below limit_below] status lines error
        list $status $lines [string match $message $error]
    } {2 {{FAIL latchup: not run}} 1}
}

# latchup_rules_no_lu_b.json has LU_a and no LU_b
# latchup_rules_garbled.json gives LU_b as "2O.0"
# latchup_rules_missing.json is never written
foreach {name message} {
    no_lu_b {latchup: *latchup_rules_no_lu_b.json has no drc_rules entry LU_b}
    garbled {latchup: *latchup_rules_garbled.json: LU_b = '2O.0' is not a distance}
    missing {latchup: cannot read the rule file *latchup_rules_missing.json: *}
} {
    test latchup-rules-$name "the check fails with latchup_rules_$name.json" {
        set rules [file join $root tests cases latchup_rules_$name.json]
        lassign [latchup_run --rules $rules $latchup_below limit_below] status lines error
        list $status $lines [string match $message $error]
    } {2 {{FAIL latchup: not run}} 1}
}

test latchup-rules-tight {the limit comes from the rule file: 19.99 um fails against LU_b = 19.98 um} {
    set rules [file join $root tests cases latchup_rules_tight.json]
    lassign [latchup_run --rules $rules $latchup_below limit_below] status lines
    list $status [lindex $lines end]
} {1 {FAIL latchup: limit_below}}
