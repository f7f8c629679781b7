# study/buffer_input.tcl: the load that vco_buffer puts on each tank node
source [file join $root study buffer_input.tcl]
set buffer_input_folder [file join $root build checks_cases_buffer_input]

# A 200 fF, 5 kohm load driven by 0.5 V draws -(0.5 / 5000) - j 2 pi 1.85 GHz 200 fF 0.5 V,
# that is -1e-4 - j 1.1624e-3 A; in antiphase both signs turn.
set buffer_input_im [expr {-2 * acos(-1) * 1.85e9 * 200e-15 * 0.5}]
foreach {name re im drive} [list \
    forward -1e-4 $buffer_input_im 0.5 \
    antiphase 1e-4 [expr {-$buffer_input_im}] -0.5] {
    test buffer-input-load-$name "200 fF and 5 kohm from the source current ($name)" {
        lassign [buffer_input::load $re $im $drive] c r
        list [format %.2f $c] [format %.1f $r]
    } {200.00 5000.0}
}

test buffer-input-load-sense {a source that delivers current reads as a negative capacitance} {
    lassign [buffer_input::load -1e-4 [expr {-$buffer_input_im}] 0.5] c r
    format %.2f $c
} {-200.00}

test buffer-input-load-garbled {a current that is not a number fails} -body {
    buffer_input::load -1e-4 nan1 0.5
} -returnCodes error -match glob -result {*not a number*}

test buffer-input-load-open {no real current fails} -body {
    buffer_input::load 0 $buffer_input_im 0.5
} -returnCodes error -match glob -result {*no real current*}

test buffer-input-instance {the instance names its nodes by port, in the subcircuit's order} {
    buffer_input::instance ".subckt vco_buffer outn vss tankn pgate tankp enb outp vddb\n.ends"
} {Xbuf outn 0 tankn pgate tankp 0 outp vddb vco_buffer}

test buffer-input-instance-none {a netlist without vco_buffer fails} -body {
    buffer_input::instance ".subckt vco_bias vddc pgate\n.ends"
} -returnCodes error -match glob -result {*no .subckt vco_buffer*}

test buffer-input-instance-port {an unknown port fails} -body {
    buffer_input::instance ".subckt vco_buffer tankp tankn bias\n.ends"
} -returnCodes error -match glob -result {*unknown port 'bias'*}

test buffer-input-currents {the four printed parts} {
    buffer_input::currents "real(i(vp)) = -1.0e-04\nimag(i(vp)) = -1.1e-03\nreal(i(vn)) = 2.0e-04\nimag(i(vn)) = 3.0e-03\n"
} {vp {real -1.0e-04 imag -1.1e-03} vn {real 2.0e-04 imag 3.0e-03}}

test buffer-input-currents-missing {output without imag(i(vn)) fails} -body {
    buffer_input::currents "real(i(vp)) = -1.0e-04\nimag(i(vp)) = -1.1e-03\nreal(i(vn)) = 2.0e-04\n"
} -returnCodes error -match glob -result {*imag(i(vn))*}

# the whole study on the stand-in: its two loads back, each on its own node
test buffer-input-run {the stand-in's loads read back within 0.1 fF and 1 ohm at typical} -body {
    file delete -force $buffer_input_folder
    set output [exec tclsh [file join $root study buffer_input.tcl] \
        [file join $root tests cases buffer_input_rc.spice] $buffer_input_folder typical]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^typical\.(\S+) = (\S+)$} $line -> key value]} {dict set figures $key $value}
    }
    lmap {key expected tolerance} {tankp_cin_ff 200 0.1 tankp_rin_ohm 5000 1 tankn_cin_ff 150 0.1 tankn_rin_ohm 8000 1} {
        expr {abs([dict get $figures $key] - $expected) <= $tolerance}
    }
} -result {1 1 1 1}

test buffer-input-run-missing {a missing netlist fails} -body {
    exec tclsh [file join $root study buffer_input.tcl] [file join $root tests cases nothing.spice] $buffer_input_folder typical
} -returnCodes error -match glob -result {*nothing.spice*}
