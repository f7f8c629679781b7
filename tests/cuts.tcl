# study/count_cuts.py: cut counts and line widths for the DC tables of doc/vco_layout.md
set cuts_folder [file join $root build checks_cases_cuts]
set cuts_cases [file join $root tests cases cuts]

# Exit status, printed lines and error text of one run.
proc cuts_run {args} {
    global root cuts_folder
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    command_run [file join $cuts_folder stderr.txt] [list $python [file join $root study count_cuts.py]] {*}$args
}

file delete -force $cuts_folder
file mkdir $cuts_folder
set cuts_gds [file join $cuts_folder cuts.gds]

test cuts-generator {the generator writes the GDS case} -body {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python [file join $root tests make_cuts_cases.py] $cuts_folder
    file exists $cuts_gds
} -result 1

test cuts-count {a 3 by 3 field counts 9, a wider box takes the cut beside it, Via3 is apart, a metal box gives its width} -body {
    cuts_run $cuts_gds [file join $cuts_cases good.txt]
} -result {0 {{field via2 cuts 9} {field m3 width 1.500} {wide via2 cuts 10} {other via3 cuts 1}} {}}

test cuts-edge {a box that ends on the top row's edge holds it; 1 nm less leaves the row out} -body {
    cuts_run $cuts_gds [file join $cuts_cases edge.txt]
} -result {0 {{edge via2 cuts 9} {part via2 cuts 6}} {}}

test cuts-empty {a via box without a cut fails} -body {
    lrange [cuts_run $cuts_gds [file join $cuts_cases empty.txt]] 0 0
} -result 1

foreach {name file} {short short.txt garbled garbled.txt layer layer.txt none none.txt reversed reversed.txt} {
    test cuts-bad-$name "a log with a $name line fails with a message" -body {
        lassign [cuts_run $cuts_gds [file join $cuts_cases $file]] status printed message
        list $status [string match "count_cuts: *" $message]
    } -result {1 1}
}

test cuts-missing-log {a missing log fails} -body {
    lrange [cuts_run $cuts_gds [file join $cuts_cases nothing.txt]] 0 0
} -result 1

test cuts-missing-gds {a missing GDS fails} -body {
    lrange [cuts_run [file join $cuts_folder nothing.gds] [file join $cuts_cases good.txt]] 0 0
} -result 1
