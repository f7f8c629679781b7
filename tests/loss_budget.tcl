# study/loss_budget.tcl: the lossless and longer copies of the vco netlist
source [file join $root study loss_budget.tcl]

set budget_text [join {
    "XC1 tankp gp0 cap_cmim l=40u w=40u"
    "XC2 tankn bgn cap_cmim l=40u w=40u"
    "XC3 tankp bgp cap_cmim l=40u w=40u"
    "XR1 gp0 tap0 vss rppd l=1.5u w=0.5u"
    "XR2 bgn bbias vss rppd l=19.4u w=0.5u"
    "XL1 tankp ct tankn vss inductor3 w=7e-6 s=2.1e-6 d=125e-6 nr_r=4"} \n]

test budget-mim {every cap_cmim becomes the lossless copy, whose definition follows} {
    set lines [split [budget::mim_lossless $budget_text] \n]
    list [llength [lsearch -all -glob $lines {X* cap_cmim_lossless *}]] \
        [lsearch -inline -glob $lines {R1 plus 1 *}] [llength [lsearch -all -glob $lines {* cap_cmim *}]]
} {3 {R1 plus 1 1e-6} 0}

test budget-mim-none {a netlist without cap_cmim fails} -body {
    budget::mim_lossless "XR1 a b vss rppd l=1u w=0.5u"
} -returnCodes error -result {the netlist holds no cap_cmim}

test budget-buffer-gates {the nets across a cap_cmim from the tank that are not varactor gates} {
    lsort [budget::buffer_gates $budget_text]
} {bgn bgp}

test budget-buffer-gates-one {one buffer gate net fails} -body {
    budget::buffer_gates [regsub -line {^XC3 .*$} $budget_text {}]
} -returnCodes error -result {the netlist holds 1 buffer gate nets, the study expects 2}

test budget-choke {a bias resistor on a named net becomes a 1 H choke; the others stay} {
    lassign [budget::resistors_open $budget_text {gp0} "gate-bias resistor"] text count
    set lines [split $text \n]
    list $count [lsearch -inline -glob $lines {LR1_choke *}] [expr {[lsearch -glob $lines {XR2 *}] >= 0}]
} {1 {LR1_choke gp0 tap0 1} 1}

test budget-longer {the bias resistors' length doubles, from the hand netlist of eight} {
    set text [join [lmap index {0 1 2 3} {
        join [list "XRp$index gp$index tap$index vss rppd l=1.5u w=0.5u" "XRn$index tap$index gn$index vss rppd l=4.6u w=0.5u"] \n
    }] \n]
    set nets {gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3}
    set lines [split [budget::resistors_longer $text $nets 2] \n]
    list [lindex $lines 0] [lindex $lines 1]
} {{XRp0 gp0 tap0 vss rppd l=3.0u w=0.5u} {XRn0 tap0 gn0 vss rppd l=9.2u w=0.5u}}

test budget-longer-count {fewer than eight bias resistors fail} -body {
    budget::resistors_longer $budget_text {gp0} 2
} -returnCodes error -result {the netlist holds 1 bias resistors, the study expects 8}

test budget-series {the eight series resistors of the varactors go to 1 micro-ohm; seven fail} -body {
    set text [join [lmap index {0 1 2 3 4 5 6 7} {string cat "Rrs_X$index g$index g${index}_rs 12.5"}] \n]
    set first [lindex [split [budget::series_lossless $text] \n] 0]
    list $first [catch {budget::series_lossless [join [lrange [split $text \n] 1 end] \n]} message] $message
} -result {{Rrs_X0 g0 g0_rs 1e-6} 1 {the netlist holds 7 series resistors of varactors, the study expects 8}}

test budget-spiral {the spiral instance takes the copy without series and substrate resistance} {
    set model ".subckt inductor3 la lc lb b w=0\nR1 n1 lc {rhalf}\nRsa sa b {rsubla}\nRsc sc b {rsublc}\nRsb sb b {rsublb}\n.ends inductor3\n"
    set lines [split [budget::spiral_lossless $budget_text $model] \n]
    list [lsearch -inline -glob $lines {XL1 *}] [lsearch -inline -glob $lines {R1 *}] \
        [lsearch -inline -glob $lines {Rsa *}] [lsearch -inline -glob $lines {.ends *}]
} {{XL1 tankp ct tankn vss inductor3_lossless w=7e-6 s=2.1e-6 d=125e-6 nr_r=4} {R1 n1 lc 1e-6} {Rsa sa b 1e12} {.ends inductor3_lossless}}

test budget-spiral-two {two spirals fail} -body {
    budget::spiral_lossless "$budget_text\nXL2 a b c vss inductor3 w=7e-6" ".subckt inductor3 a\n.ends inductor3"
} -returnCodes error -result {the netlist holds 2 inductor3, the study expects 1}
