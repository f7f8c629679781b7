# Sourced by tests/run.tcl after the tcltest set-up.
source [file join $root bench varactor.tcl]

set varactor_netlist [file join $root tests cases varactor_netlist.spice]

proc varactor_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Error text of a varactor call, or "no error".
proc varactor_refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne {VARACTOR INPUT}} {
            return "wrong errorcode [dict get $options -errorcode]: $message"
        }
        return $message
    }
    return "no error"
}

proc varactor_ratio {key call reference} {
    expr {[dict get [{*}$call] $key] / [dict get [{*}$reference] $key]}
}

proc varactor_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SERIES RESISTANCE
# By hand for w 150u, l 0.5u, ng 60, vov 0.2 V: Wf = 2.5 um, Cox = 3.9 * 8.8541878e-12
# / 2.2404e-9 = 15.413e-3 F/m2. Channel 0.5 / (12 * 2.5 * 0.0256 * 15.413e-3 * 0.2)
# = 211.20 ohm a finger, 3.5200 ohm for 60. Gate 7.0 * 2.5 / (3 * 0.5) = 11.667 ohm
# a finger, 0.19444 ohm for 60. Total 3.7144 ohm.
test varactor-hand {nmos series resistance against the hand calculation} {
    set r [varactor::series_r 150e-6 0.5e-6 60 0.2]
    list [varactor_near [dict get $r rch] 3.5200 2e-4] \
        [varactor_near [dict get $r rg] 0.19444 2e-4] \
        [varactor_near [dict get $r total] 3.7144 2e-4]
} {1 1 1}

# By hand as above with Cox = 3.9 * 8.8541878e-12 / 1.9704e-9 = 17.525e-3 F/m2 and
# mu 0.00555: 0.5 / (12 * 2.5 * 0.00555 * 17.525e-3 * 0.2) = 856.78 ohm a finger,
# 14.280 ohm for 60.
test varactor-hand-pmos {pmos channel resistance against the hand calculation} {
    set r [varactor::series_r 150e-6 0.5e-6 60 0.2 sg13_lv_pmos]
    list [varactor_near [dict get $r rch] 14.280 2e-4] [varactor_near [dict get $r rg] 0.19444 2e-4]
} {1 1}

test varactor-default-overdrive {the default overdrive is 0.2 V} {
    expr {[varactor::series_r 150u 0.5u 60] eq [varactor::series_r 150u 0.5u 60 0.2]}
} 1

test varactor-units {150u, 150e-6, 1.5e-4 and 0.15m are one width} {
    lsort -unique [lmap w {150u 150e-6 1.5e-4 0.15m} {varactor::series_r $w 0.5u 60}]
} [list [varactor::series_r 150e-6 0.5e-6 60]]

# Scaling one size at a time separates the fingers from the finger width and the length.
set reference {varactor::series_r 150u 0.5u 60}
foreach {name call rch rg} {
    fingers   {varactor::series_r 150u 0.5u 120}     1   0.25
    width     {varactor::series_r 300u 0.5u 60}      0.5 2
    length    {varactor::series_r 150u 1u 60}        2   0.5
    overdrive {varactor::series_r 150u 0.5u 60 0.1}  2   1
} {
    test varactor-scale-$name "$call against $reference" {
        list [varactor_near [varactor_ratio rch $call $reference] $rch 1e-9] \
             [varactor_near [varactor_ratio rg $call $reference] $rg 1e-9]
    } {1 1}
}

# LIMITS
foreach {name arguments pattern} {
    finger-narrow  {1.49u 0.5u 10}                 {finger width w / ng = 0.149 um is outside 0.15 to 10 um}
    finger-wide    {100.01u 0.5u 10}               {finger width w / ng = 10.001 um is outside 0.15 to 10 um}
    length-short   {150u 0.129u 60}                {l = 0.129 um is outside 0.13 to 10 um}
    length-long    {150u 10.01u 60}                {l = 10.01 um is outside 0.13 to 10 um}
    ng-zero        {150u 0.5u 0}                   {ng = 0.0 must be a whole number*}
    ng-fraction    {150u 0.5u 60.5}                {ng = 60.5 must be a whole number*}
    overdrive-zero {150u 0.5u 60 0}                {vov = 0.0 must be above 0 V}
    w-text         {wide 0.5u 60}                  {w = 'wide' is not a number}
    l-garbled      {150u 0.5uu 60}                 {l = '0.5uu' is not a number}
    w-empty        {{} 0.5u 60}                    {w = '' is not a number}
    model          {150u 0.5u 60 0.2 sg13_hv_nmos} {no constants for model 'sg13_hv_nmos'}
} {
    test varactor-refused-$name "refused: $arguments" {
        set message [varactor_refusal [list varactor::series_r {*}$arguments]]
        expr {[string match $pattern $message] ? "refused" : $message}
    } refused
}

foreach {name arguments} {
    finger-narrow  {1.5u 0.5u 10}
    finger-wide    {100u 0.5u 10}
    length-short   {150u 0.13u 60}
    length-long    {150u 10u 60}
    ng-one         {10u 0.5u 1}
    overdrive      {150u 0.5u 60 0.001}
} {
    test varactor-accepted-$name "accepted: $arguments" {
        varactor_refusal [list varactor::series_r {*}$arguments]
    } {no error}
}

# NETLIST
test varactor-netlist {three varactors get their resistor, the ordinary device is untouched} {
    varactor::insert_series [varactor_read $varactor_netlist]
} [join {
    {** sch_path: varbank.sch}
    {.subckt varbank tune gp3 gp4 gn5 out vss}
    {*.ipin tune}
    {XMv3 tune gp3_XMv3_rs tune vss sg13_lv_nmos w=150u l=0.5u ng=60 m=1}
    {Rrs_XMv3 gp3 gp3_XMv3_rs 3.714}
    {XMv4 tune gp4_XMv4_rs tune vss sg13_lv_nmos}
    {+ w=150e-6 l=0.5e-6}
    {* finger count on its own line}
    {+ ng=60 m=1}
    {Rrs_XMv4 gp4 gp4_XMv4_rs 3.714}
    {XMv5 tune gn5_XMv5_rs tune vss sg13_lv_nmos w=1.5e-4 l=5e-7 ng=60 m=1}
    {Rrs_XMv5 gn5 gn5_XMv5_rs 3.714}
    {XM1 out gp3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1}
    {XRb3 gp3 bias vss rppd w=0.5e-6 l=1.5e-6 m=1 b=0}
    {XRb4 gp4 bias vss rppd}
    {+ w=0.5e-6 l=1.5e-6 m=1 b=0}
    {Rb5 gn5 bias 10k}
    {.ends}
    {}
} \n]

test varactor-count {the sample netlist holds three varactors, before and after} {
    set text [varactor_read $varactor_netlist]
    list [varactor::count $text] [varactor::count [varactor::insert_series $text]]
} {3 3}

test varactor-twice {a netlist that already holds the resistors is refused} {
    set text [varactor::insert_series [varactor_read $varactor_netlist]]
    varactor_refusal {varactor::insert_series $text}
} {XMv3: gate gp3_XMv3_rs already holds its series resistor}

test varactor-netlist-overdrive {the overdrive reaches every resistor} {
    regexp -all -inline {Rrs_\S+ \S+ \S+ \S+} [varactor::insert_series [varactor_read $varactor_netlist] 0.1]
} [lmap name {XMv3 XMv4 XMv5} gate {gp3 gp4 gn5} {
    format "Rrs_%s %s %s_%s_rs %.4g" $name $gate $gate $name [dict get [varactor::series_r 150u 0.5u 60 0.1] total]
}]

set pmos "XMp tune gp tune vdd sg13_lv_pmos w=150u l=0.5u ng=60 m=1\nXRb gp bias vdd rppd w=0.5e-6 l=1.5e-6 m=1 b=0"
test varactor-pmos {a pmos varactor takes the pmos constants} {
    lindex [split [varactor::insert_series $pmos] \n] 1
} [format "Rrs_XMp gp gp_XMp_rs %.4g" [dict get [varactor::series_r 150u 0.5u 60 0.2 sg13_lv_pmos] total]]

test varactor-multiplier {m = 2 halves the resistor} {
    lindex [split [varactor::insert_series [string map {m=1 m=2} $pmos]] \n] 1
} [format "Rrs_XMp gp gp_XMp_rs %.4g" [expr {[dict get [varactor::series_r 150u 0.5u 60 0.2 sg13_lv_pmos] total] / 2}]]

foreach {name text} {
    ordinary   "XM1 d g s vss sg13_lv_nmos w=10u l=0.13u\nRb g bias 10k"
    shorted    "XMd tune tune tune vss sg13_lv_nmos w=150u l=0.5u ng=60 m=1\nRb tune bias 10k"
    thick      "XMh tune g tune vss sg13_hv_nmos w=150u l=0.5u ng=60 m=1\nRb g bias 10k"
    comment    "*XMv1 tune g tune vss sg13_lv_nmos w=150u l=0.5u ng=60 m=1\nRb g bias 10k"
    control    ".control\nXMv1 tune g tune vss sg13_lv_nmos w=150u l=0.5u ng=60 m=1\n.endc\nRb g bias 10k"
    empty      ""
    no-resistor "XMv1 tune g tune vss sg13_lv_nmos w=150u l=0.5u ng=60 m=1\nXM2 g out vss vss sg13_lv_nmos w=1u l=0.13u"
    rail       "XMv1 vss g vss vss sg13_lv_nmos w=150u l=0.5u ng=60 m=1\nRb g bias 10k"
    dummy      "X7 vddb vddb vddb vddb sg13_lv_pmos w=5u l=0.5u\nX8 vss vss vss vss sg13_lv_nmos w=5u l=0.3u"
    other-cell ".subckt a tune g\nXMv1 tune g tune vss sg13_lv_nmos w=150u l=0.5u ng=60 m=1\n.ends\n.subckt b g\nRb g bias 10k\n.ends"
    other-part "XMv1 tune g tune vss sg13_lv_nmos w=150u l=0.5u ng=60 m=1\nXc g bias cap_cmim w=5e-6 l=5e-6"
} {
    test varactor-none-$name "no varactor in: $text" {
        list [varactor::count $text] [expr {[varactor::insert_series $text] eq $text}]
    } {0 1}
}

foreach {name text expected} {
    missing-w       "XMv1 tune g tune vss sg13_lv_nmos\n+ l=0.5u ng=60\nRb g bias 10k"        {XMv1: w is missing}
    garbled-w       "XMv1 tune g tune vss sg13_lv_nmos w=15O0u l=0.5u ng=60\nRb g bias 10k"   {XMv1: w = '15O0u' is not a number}
    garbled-next    "XMv1 tune g tune vss sg13_lv_nmos w=150u\n+ l=0.5u ng=6O\nRb g bias 10k"  {XMv1: ng = '6O' is not a number}
    expression      "XMv1 tune g tune vss sg13_lv_nmos w={wv} l=0.5u ng=60\nRb g bias 10k"    {XMv1: w = '{wv}' is not a number}
    multiplier      "XMv1 tune g tune vss sg13_lv_nmos w=150u l=0.5u ng=60 m=0\nRb g bias 10k" {XMv1: m = 0.0 must be a whole number*}
    narrow          "XMv1 tune g tune vss sg13_lv_nmos w=1u l=0.5u ng=60\nRb g bias 10k"      {XMv1: finger width*}
} {
    test varactor-netlist-$name "refused: $text" {
        set message [varactor_refusal {varactor::insert_series $text}]
        expr {[string match $expected $message] ? "refused" : $message}
    } refused
}

# One finger repeated 68 times, as Magic's extraction writes it, carries the same
# resistance as one device of 68 fingers: each finger's R divided by 68 either way.
test varactor-extracted-form {w of one finger with M and no ng equals the merged device} {
    set merged [varactor::insert_series "XMv1 tune g tune vss sg13_lv_nmos w=170u l=0.5u ng=68\nX0 g tap0 vss rppd l=1.5u w=0.5u"]
    set repeated [varactor::insert_series "X8 tune g tune vss sg13_lv_nmos ad=0.475p w=2.5u l=0.5u M=68\nX0 g tap0 vss rppd l=1.5u w=0.5u"]
    list [lindex [lsearch -inline -regexp [split $merged \n] {^Rrs_}] 3] \
        [lindex [lsearch -inline -regexp [split $repeated \n] {^Rrs_}] 3]
} [list 3.277 3.277]

# COMMAND LINE
set varactor_output [file join $root build unit varactor.spice]
file mkdir [file dirname $varactor_output]

test varactor-command {the command writes the netlist and one line a varactor} {
    file delete $varactor_output
    set printed [exec [info nameofexecutable] [file join $root bench varactor.tcl] \
        $varactor_netlist $varactor_output]
    list [expr {[varactor_read $varactor_output] eq [varactor::insert_series [varactor_read $varactor_netlist]]}] \
        [split $printed \n]
} {1 {{XMv3 w=0.00015 l=5e-07 ng=60 rch=3.52 rg=0.1944 total=3.714} {XMv4 w=0.00015 l=5e-07 ng=60 rch=3.52 rg=0.1944 total=3.714} {XMv5 w=0.00015 l=5e-07 ng=60 rch=3.52 rg=0.1944 total=3.714}}}

test varactor-command-missing {a missing input fails and writes nothing} {
    file delete $varactor_output
    set failed [catch {exec [info nameofexecutable] [file join $root bench varactor.tcl] \
        [file join $root tests cases none.spice] $varactor_output 2>@1} message]
    list $failed [string match {varactor: couldn't open*} $message] [file exists $varactor_output]
} {1 1 0}
