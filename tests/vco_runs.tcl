# study/vco_runs.tcl: the vco netlist with subcells swapped for our extractions
source [file join $root study vco_runs.tcl]
set runs_root [file join $root build checks_cases_runs]

# a project root of the case files: the vco's netlist and the extractions by name
proc runs_case {extractions} {
    global root runs_root
    file delete -force $runs_root
    file mkdir [file join $runs_root build schematic] [file join $runs_root build extracted]
    set cases [file join $root tests cases runs]
    file copy [file join $cases vco.spice] [file join $runs_root build schematic vco.spice]
    foreach {cell file} $extractions {
        file copy [file join $cases $file] [file join $runs_root build extracted $cell.spice]
    }
    return $runs_root
}

test runs-swapped {the extraction replaces its subcircuit, in the vco's port order; the rest stays} {
    set text [extracted_cells [runs_case {cell_a cell_a.spice}] cell_a]
    set lines [split $text \n]
    list [lsearch -inline -glob $lines {.subckt cell_a *}] [llength [lsearch -all -glob $lines {.subckt cell_a *}]] \
        [expr {"R10 tune out 1.1k" in $lines}] [expr {"R1 tune out 1k" in $lines}] \
        [expr {"R2 in vddc 2k" in $lines}] [lsearch -inline -glob $lines {Xa *}]
} {{.subckt cell_a tune vss out} 1 1 0 1 {Xa tune vss n1 cell_a}}

test runs-two {two cells are both replaced, each once} {
    set text [extracted_cells [runs_case {cell_a cell_a.spice cell_c cell_c.spice}] {cell_a cell_c}]
    set lines [split $text \n]
    list [llength [lsearch -all -glob $lines {.subckt cell_[ac] *}]] [lsearch -inline -glob $lines {.subckt cell_c *}] \
        [expr {"R30 vddc vss 3.3k" in $lines}] [expr {"R3 vddc vss 3k" in $lines}] [expr {"R10 tune out 1.1k" in $lines}]
} {2 {.subckt cell_c vddc vss} 1 0 1}

test runs-missing {a cell without its extraction fails} -body {
    extracted_cells [runs_case {cell_a cell_a.spice}] {cell_a cell_b}
} -returnCodes error -match glob -result {cannot read */cell_b.spice (make extract)}

test runs-ports {an extraction that lacks a port fails} -body {
    extracted_cells [runs_case {cell_b cell_b_ports.spice}] cell_b
} -returnCodes error -result {the extracted cell_b has ports 'in vddc', the vco's has 'in vddc vss'}

test runs-no-subckt {an extraction without the cell's subcircuit fails} -body {
    extracted_cells [runs_case {cell_b cell_b_none.spice}] cell_b
} -returnCodes error -match glob -result {*holds no .subckt cell_b}

test runs-not-in-vco {a cell that the vco's netlist does not hold fails} -body {
    extracted_cells [runs_case {cell_d cell_a.spice}] cell_d
} -returnCodes error -match glob -result {*holds no .subckt cell_d}

test runs-only {only_subckt keeps the named subcircuit and the lines outside any, and drops the others} {
    only_subckt [join {
        "* title"
        ".subckt cell_a a b"
        "R1 a b 1k"
        ".ends"
        ".subckt vco x y"
        "Xa x y cell_a"
        ".ends"
        ".SUBCKT cell_b c"
        "R2 c 0 2k"
        ".ENDS"
        ".end"} \n] vco
} "* title\n.subckt vco x y\nXa x y cell_a\n.ends\n.end"

test runs-only-none {only_subckt of a cell that the text does not hold keeps only the lines outside subcircuits} {
    only_subckt ".subckt cell_a a\nR1 a 0 1k\n.ends\n.end" vco
} ".end"
