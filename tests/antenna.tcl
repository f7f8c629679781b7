set antenna_folder [file join $root build checks_cases_antenna]
set antenna_runs [file join $antenna_folder runs]
set antenna_check [file join $root checks antenna.py]
set antenna_python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Exit status, printed lines and error text of one run of the check, each run
# folder under the case folder. A prefix such as {env -u PDK_ROOT} goes before it.
proc antenna_run_with {prefix args} {
    global antenna_folder antenna_runs antenna_check antenna_python
    command_run [file join $antenna_folder antenna_stderr.txt] \
        [concat $prefix [list $antenna_python $antenna_check --runs $antenna_runs]] {*}$args
}

proc antenna_run {args} {
    antenna_run_with {} {*}$args
}

proc antenna_gds {name} {
    global antenna_folder
    return [file join $antenna_folder antenna_$name.gds]
}

proc antenna_runner {mode} {
    global antenna_folder
    return [file join $antenna_folder antenna_runner_$mode.py]
}

# The line that the kit's Ant.b rules give for one gate, one marker per cumulative metal step.
proc antenna_ant_b {name x y {cell ""}} {
    set markers {}
    foreach metal {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {
        set marker "Ant.b_$metal at ($x, $y)"
        if {$cell ne ""} {append marker " in $cell"}
        lappend markers $marker
    }
    return "antenna $name 7 markers: [join $markers {; }]"
}

# CASES
foreach path [glob -nocomplain -directory $antenna_folder antenna_*] {
    file delete $path
}

test antenna-generator {the generator writes every GDS case and stand-in runner} -body {
    exec $antenna_python [file join $root tests make_antenna_cases.py] $antenna_folder
    list [llength [glob -directory $antenna_folder antenna_*.gds]] \
        [llength [glob -directory $antenna_folder antenna_runner_*.py]]
} -result {6 8}

# KIT RUNS
# long: a minimum gate (0.15 um by 0.13 um) with 30 um of Metal1 and no diode, ratio 400
test antenna-long {a minimum gate on a 30 um Metal1 wire without a diode fails} {
    antenna_run [antenna_gds long] long
} [list 1 [list [antenna_ant_b long 0.500 0.075] {FAIL antenna: long}] {}]

test antenna-short {the same gate on a 2 um wire passes} {
    antenna_run [antenna_gds short] short
} {0 {{antenna short clean} {PASS antenna: short clean}} {}}

test antenna-tied {the same gate on the 30 um wire tied to 1 um2 of n+ diffusion passes} {
    antenna_run [antenna_gds tied] tied
} {0 {{antenna tied clean} {PASS antenna: tied clean}} {}}

# gate_long is placed twice and the kit reports it once, in the subcell's coordinates
test antenna-subcell {a marker inside a subcell names the subcell} {
    antenna_run [antenna_gds subcell] subcell
} [list 1 [list [antenna_ant_b subcell 0.500 0.075 gate_long] {FAIL antenna: subcell}] {}]

test antenna-two-cells {one run over two cells fails for the cell with markers} {
    lassign [antenna_run [antenna_gds short] short [antenna_gds long] long] status lines
    list $status [llength $lines] [lindex $lines 0] [lindex $lines end]
} {1 3 {antenna short clean} {FAIL antenna: long}}

# REFUSED INPUTS
# antenna_missing.gds is never written
# antenna_garbled.gds holds bytes that are no GDS
# antenna_empty.gds holds a cell named empty without shapes
foreach {name gds cell message} {
    missing antenna_missing missing      {antenna: no GDS file *antenna_missing.gds}
    garbled antenna_garbled garbled      {antenna: cannot read *antenna_garbled.gds: *}
    empty   antenna_empty   empty        {antenna: cell empty in *antenna_empty.gds holds no shapes}
    cell    antenna_short   no_such_cell {antenna: *antenna_short.gds holds no cell no_such_cell}
} {
    test antenna-refuse-$name "the check fails on $gds.gds, cell $cell" {
        lassign [antenna_run [file join $antenna_folder $gds.gds] $cell] status lines error
        list $status $lines [expr {[string match $message $error] ? 1 : $error}]
    } [list 2 [list "antenna $cell not checked" "FAIL antenna: $cell"] 1]
}

test antenna-no-pdk-root {without PDK_ROOT the check fails and runs nothing} {
    lassign [antenna_run_with {env -u PDK_ROOT} [antenna_gds short] short] status lines error
    list $status $lines $error
} {2 {{FAIL antenna: not run}} {antenna: PDK_ROOT is not set, so the kit's DRC runner cannot be found}}

test antenna-no-runner {a runner that does not exist fails the check} {
    set runner [antenna_runner missing]
    lassign [antenna_run --runner $runner [antenna_gds short] short] status lines error
    list $status $lines [string match "antenna: no DRC runner *antenna_runner_missing.py" $error]
} {2 {{FAIL antenna: not run}} 1}

# BROKEN RUNS
# Each stand-in runner takes the kit runner's arguments and leaves one fault behind.
foreach {mode description message} {
    garbled      {a report of bytes that are no XML}         {antenna: cannot parse the report *stand_in.lyrdb: *}
    truncated    {a report cut off halfway}                  {antenna: cannot parse the report *stand_in.lyrdb: *}
    other_cell   {a report on another cell}                  {antenna: *stand_in.lyrdb is a report on cell 'other', not short}
    silent       {no report and status 0}                    {antenna: the runner exited 0 and left no report in *short}
    crash        {no report and status 1}                    {antenna: the runner exited 1 and left no report in *short*stand-in runner: failed before writing a report}
    clean_exit1  {status 1 next to a report without markers} {antenna: the runner exited 1 and its report holds no marker}
    exit3        {status 3 next to a clean report}           {antenna: the runner exited 3}
} {
    test antenna-runner-$mode "the check fails on $description" {
        lassign [antenna_run --runner [antenna_runner $mode] [antenna_gds short] short] status lines error
        list $status $lines [expr {[string match $message $error] ? 1 : $error}]
    } {2 {{antenna short not checked} {FAIL antenna: short}} 1}
}

test antenna-runner-quiet-marker {a marker fails the cell even where the runner exits 0} {
    antenna_run --runner [antenna_runner quiet_marker] [antenna_gds short] short
} {1 {{antenna short 1 marker: Ant.b_Metal1 at (1.500, 2.500)} {FAIL antenna: short}} {}}

# A clean report left in the run folder by an earlier run must not be read again.
test antenna-stale-report {a run that writes no report fails although an old one is there} {
    file mkdir [file join $antenna_runs short]
    set channel [open [file join $antenna_runs short short_short_antenna.lyrdb] w]
    puts $channel "<report-database><top-cell>short</top-cell><categories><category><name>Ant.a</name>\
        </category></categories><items></items></report-database>"
    close $channel
    lassign [antenna_run --runner [antenna_runner silent] [antenna_gds short] short] status lines error
    list $status $lines [string match {antenna: the runner exited 0 and left no report in *} $error]
} {2 {{antenna short not checked} {FAIL antenna: short}} 1}
