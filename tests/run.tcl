package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require beltank

# Error text of a primitive call, or "no error".
proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {BELTANK PARAM}} {
            return "wrong errorcode [dict get $options -errorcode]: $message"
        }
        return $message
    }
    return "no error"
}

# A listed miss: a case that the product does not meet yet. It runs every time and prints
# its result, and it does not fail the suite.
set listed_misses {}
proc miss {name description script expected} {
    set status [catch {uplevel 1 $script} result]
    if {$status == 0 && $result eq $expected} {
        set outcome "now passes"
    } else {
        set outcome "gives '$result', expected '$expected'"
    }
    lappend ::listed_misses "$name ($description): $outcome"
}

proc count {item list} {
    return [llength [lsearch -all -exact $list $item]]
}

proc centroid {item list} {
    set sum 0.0
    set positions [lsearch -all -exact $list $item]
    foreach p $positions {set sum [expr {$sum + $p}]}
    return [expr {$sum / [llength $positions]}]
}

proc area {shapes layer} {
    set total 0
    foreach shape $shapes {
        lassign $shape name x0 y0 x1 y1
        if {$name eq $layer} {incr total [expr {($x1 - $x0) * ($y1 - $y0)}]}
    }
    return $total
}

set core {type n w 10 l 0.13 fingers 8 dummies 2}
set tail {type p w 4 l 0.5 fingers 2 ratio 56 dummies 2}

# FINGER ORDER
test order-xpair-4 {four fingers give one ABBA group} {
    beltank::xpair_order 4
} {A B B A}

test order-xpair-8 {eight fingers give two ABBA groups} {
    beltank::xpair_order 8
} {A B B A A B B A}

test order-xpair-centroid {both devices share a centroid, dummies at both ends} {
    set fingers [dict get [beltank::xpair_plan $core] fingers]
    list [count A $fingers] [count B $fingers] [count dummy $fingers] \
        [expr {[centroid A $fingers] == [centroid B $fingers]}] \
        [lrange $fingers 0 1] [lrange $fingers end-1 end]
} {8 8 4 1 {dummy dummy} {dummy dummy}}

test order-mirror-tail {1:56 puts the reference pair in the middle} {
    set order [beltank::mirror_order 2 56]
    list [llength $order] [lsearch -all $order R] [expr {$order eq [lreverse $order]}]
} {57 28 1}

test order-mirror-spread {two reference pairs spread symmetrically} {
    beltank::mirror_order 4 3
} {O O R O O R O O}

test order-mirror-none {an odd number of reference pairs in an even row has no mirror image} {
    beltank::mirror_order 2 3
} {}

test order-mirror-counts {output has ratio times the reference fingers} {
    set fingers [dict get [beltank::mirror_plan {type n w 2 l 1 fingers 4 ratio 3 dummies 1}] fingers]
    list [count R $fingers] [count O $fingers] [count dummy $fingers]
} {4 12 2}

# DUMMIES
foreach dummies {1 2 4} {
    test dummies-$dummies "$dummies dummy fingers at each end" {
        set fingers [dict get [beltank::xpair_plan [dict replace $core dummies $dummies]] fingers]
        list [count dummy [lrange $fingers 0 $dummies-1]] \
             [count dummy [lrange $fingers end-[expr {$dummies - 1}] end]] \
             [count dummy $fingers]
    } [list $dummies $dummies [expr {2 * $dummies}]]
}

# DIFFUSION NETS
test nets-xpair {shared drains alternate with sources under ABBA} {
    set row [beltank::row_plan n 10000 130 {A B B A} \
        {A {drain d1 gate d2 side top} B {drain d2 gate d1 side bottom}} 1 {d2 s d1}]
    dict get $row region_net
} {s s d1 s d2 s d2 s d1 s s}

# TRACKS
foreach {w expected} {1020 200 1600 390 1650 390 2000 505 10000 2000} {
    test tracks-$w "three Metal2 tracks over a $w nm finger" {
        set width [beltank::tracks $w]
        set space [expr {($w - 3 * $width) / 2}]
        set need [expr {$width > 390 ? 240 : 210}]
        list $width [expr {$space >= $need}]
    } [list $expected 1]
}

# GUARD RING
test ring-outer {the ring grows the box by its width} {
    dict get [beltank::guard_ring_plan {type p box {0 0 10 5} width 0.5}] outer
} {-500 -500 10500 5500}

test ring-closed {the four diffusion sides tile the ring without gap or overlap} {
    set shapes [dict get [beltank::guard_ring_plan {type p box {0 0 10 5} width 0.5}] shapes]
    set sides [lsearch -all -inline -index 0 $shapes psd]
    set apart 1
    set inside 1
    foreach a $sides {
        lassign $a - x0 y0 x1 y1
        if {$x0 < -500 || $y0 < -500 || $x1 > 10500 || $y1 > 5500} {set inside 0}
        if {$x0 >= 0 && $x1 <= 10000 && $y0 >= 0 && $y1 <= 5000} {set inside 0}
        foreach b $sides {
            if {$a eq $b} continue
            lassign $b - u0 v0 u1 v1
            if {$x0 < $u1 && $u0 < $x1 && $y0 < $v1 && $v0 < $y1} {set apart 0}
        }
    }
    list [llength $sides] $apart $inside [expr {[area $shapes psd] == 11000 * 6000 - 10000 * 5000}]
} {4 1 1 1}

test ring-metal {Metal1 covers the ring exactly} {
    set shapes [dict get [beltank::guard_ring_plan {type n box {0 0 10 5} width 0.6}] shapes]
    list [area $shapes m1] [area $shapes nsd]
} [list [expr {11200 * 6200 - 10000 * 5000}] [expr {11200 * 6200 - 10000 * 5000}]]

test ring-contacts {contacts sit 70 nm inside both edges} {
    set shapes [dict get [beltank::guard_ring_plan {type p box {0 0 10 5} width 0.5}] shapes]
    lrange [lsearch -inline -index 0 $shapes psc] 1 end
} {-430 -430 10430 -70}

test ring-well {an n ring sits in NWell 0.24 um beyond its taps} {
    set shapes [dict get [beltank::guard_ring_plan {type n box {0 0 10 5} width 0.5}] shapes]
    lrange [lsearch -inline -index 0 $shapes nwell] 1 end
} {-740 -740 10740 5740}

test ring-around-row {the ring box clears the row by 0.5 um and sets the cell size} {
    set plan [beltank::xpair_plan $core]
    lassign [dict get $plan ring_box] x0 y0 x1 y1
    lassign [dict get $plan size] width height
    list $x0 $y0 [expr {$width - $x1}] [expr {$height - $y1}]
} {500 500 500 500}

test ring-around-p-row {an n ring adds its well margin to the cell} {
    set plan [beltank::mirror_plan $tail]
    lassign [dict get $plan ring_box] x0 y0 x1 y1
    lassign [dict get $plan size] width height
    list $x0 $y0 [expr {$width - $x1}] [expr {$height - $y1}]
} {740 740 740 740}

test ring-none {without a ring there is no bulk port} {
    dict keys [dict get [beltank::xpair_plan [dict replace $core ring 0]] ports]
} {d2 s d1}

# PORTS
test ports-xpair {d2 on the top track, s in the middle, d1 at the bottom, bulk on the ring} {
    set ports [dict get [beltank::xpair_plan $core] ports]
    lassign [dict get $ports d2] l2 a2 b2 c2 d2
    lassign [dict get $ports s] ls as bs cs ds
    lassign [dict get $ports d1] l1 a1 b1 c1 d1
    lassign [dict get $ports bulk] lb ab bb cb db
    list $l2 $ls $l1 $lb [expr {$b2 > $bs && $bs > $b1}] $bb
} {m2 m2 m2 m1 1 0}

test ports-inside {every port lies inside the cell} {
    set inside 1
    foreach params [list $core $tail] kind {xpair mirror} {
        set plan [beltank::${kind}_plan $params]
        lassign [dict get $plan size] width height
        dict for {name rect} [dict get $plan ports] {
            lassign $rect layer x0 y0 x1 y1
            if {$x0 < 0 || $y0 < 0 || $x1 > $width || $y1 > $height} {set inside 0}
        }
    }
    set inside
} 1

# MIRROR IN ROWS
set rows_tail [beltank::mirror_plan {type p w 4 l 0.5 fingers 2 ratio 50 dummies 2 rows 3}]

test rows-orders {three rows of 17 pairs, the reference pair in the middle row, each row symmetric} {
    set orders [dict get $rows_tail order]
    list [lmap order $orders {llength $order}] [lmap order $orders {count R $order}] \
        [lmap order $orders {expr {$order eq [lreverse $order]}}]
} {{17 17 17} {0 1 0} {1 1 1}}

test rows-even {two middle rows share the reference pairs of a mirror of four rows} {
    set orders [dict get [beltank::mirror_plan {type n w 2 l 1 fingers 4 ratio 5 rows 4}] order]
    lmap order $orders {count R $order}
} {0 1 1 0}

test rows-collectors {ref, s and out each have a Metal3 collector at both ends, s and out 2 um wide} {
    dict map {net bars} [dict get $rows_tail collectors] {
        list [llength $bars] [lsort -unique [lmap bar $bars {expr {[lindex $bar 2] - [lindex $bar 0]}}]]
    }
} {ref {2 500} s {2 2000} out {2 2000}}

test rows-vias {each collector has one Via2 field in each of the three rows} {
    set vias [lsearch -all -inline -exact -index 0 [dict get $rows_tail shapes] via2]
    dict map {net bars} [dict get $rows_tail collectors] {
        lmap bar $bars {
            lassign $bar x0 y0 x1 y1
            set inside 0
            foreach via $vias {
                lassign $via - a b c d
                if {$a >= $x0 && $c <= $x1 && $b >= $y0 && $d <= $y1} {incr inside}
            }
            set inside
        }
    }
} {ref {3 3} s {3 3} out {3 3}}

test rows-ports {a mirror in rows has its ref, s and out ports on the left collectors} {
    set ports [dict get $rows_tail ports]
    list [lsort [dict keys $ports]] [lmap net {ref s out} {lindex [dict get $ports $net] 0}] \
        [lmap net {ref s out} {expr {[lrange [dict get $ports $net] 1 1] eq [lrange [lindex [dict get $rows_tail collectors] [expr {[lsearch {ref s out} $net] * 2 + 1}] 0] 0 0]}}]
} {{bulk out ref s} {m3 m3 m3} {1 1 1}}

test rows-one {rows 1 draws the single row as before, without collectors} {
    set one [beltank::mirror_plan {type p w 4 l 0.5 fingers 2 ratio 56 dummies 2 rows 1}]
    set plain [beltank::mirror_plan {type p w 4 l 0.5 fingers 2 ratio 56 dummies 2}]
    list [expr {[dict get $one shapes] eq [dict get $plain shapes]}] [dict exists $one collectors]
} {1 0}

test rows-tracks {a mirror in rows gives each row's Metal2 track of each net, bottom row first, under its collectors' Via2 fields} {
    set tracks [dict get $rows_tail tracks]
    set vias [lsearch -all -inline -exact -index 0 [dict get $rows_tail shapes] via2]
    set found {}
    dict for {net spans} $tracks {
        set bar [lindex [dict get $rows_tail collectors $net] 0]
        lassign $bar x0 - x1 -
        set inside {}
        foreach span $spans {
            lassign $span y0 y1
            set hit 0
            foreach via $vias {
                lassign $via - a b c d
                if {$a >= $x0 && $c <= $x1 && $b == $y0 + 100 && $d == $y1 - 100} {incr hit}
            }
            lappend inside $hit
        }
        lappend found $net [llength $spans] [expr {$spans eq [lsort -real -index 0 $spans]}] $inside
    }
    set found
} {ref 3 1 {1 1 1} s 3 1 {1 1 1} out 3 1 {1 1 1}}

test rows-fold {mirror_fold takes the first row count that folds the mirror: the vco's tail and both halved tails} {
    lmap params {
        {type p w 4 l 0.5 fingers 2 ratio 50 dummies 2}
        {type p w 2 l 0.5 fingers 4 ratio 25 dummies 2}
        {type n w 5 l 0.3 fingers 2 ratio 80 dummies 2}
        {type n w 2.5 l 0.3 fingers 4 ratio 40 dummies 2}
    } {llength [dict get [beltank::mirror_fold $params {3 4 2}] order]}
} {3 4 3 2}

test rows-fold-order {mirror_fold keeps the order of its choices: 4 before 2 and 2 before 4 for a mirror that both fold} {
    set params {type n w 2 l 1 fingers 8 ratio 3 dummies 1}
    list [llength [dict get [beltank::mirror_fold $params {4 2}] order]] \
        [llength [dict get [beltank::mirror_fold $params {2 4}] order]]
} {4 2}

test rows-fold-refused {mirror_fold refuses a mirror that no choice folds, choices outside 2 to 4, none, and other errors as mirror_plan's} {
    list [refusal {beltank::mirror_fold {type p w 4 l 0.5 fingers 2 ratio 50 dummies 2} {2 4}}] \
        [refusal {beltank::mirror_fold {type p w 4 l 0.5 fingers 2 ratio 50 dummies 2} {1}}] \
        [refusal {beltank::mirror_fold {type p w 4 l 0.5 fingers 2 ratio 50 dummies 2} {5}}] \
        [refusal {beltank::mirror_fold {type p w 4 l 0.5 fingers 2 ratio 50 dummies 2} {}}] \
        [refusal {beltank::mirror_fold {type q w 4 l 0.5 fingers 2 ratio 50 dummies 2} {3}}]
} {{mirror: rows = none of 2, 4 folds this mirror} {mirror: rows = 1 is below 2} {mirror: rows = 5 is above 4} {mirror: rows choices are empty} {mirror: type = 'q' must be one of n, p}}

test finger-size {a schematic size as finger width, length and fingers in um, the width divided as a real number} {
    lmap size {{w 120u l 0.13u ng 12} {w 10u l 0.3u ng 4} {w 2.4u l 0.13u ng 2}} {beltank::finger_size $size}
} {{10.0 0.13 12} {2.5 0.3 4} {1.2 0.13 2}}

test finger-size-refused {a size without its unit, without ng, with no fingers or not a dict is refused} {
    lmap size {{w 10 l 0.3u ng 4} {w 10u l 0.3u} {w 10u l 0.3u ng 0} x} {refusal [list beltank::finger_size $size]}
} {{size: w = '10' is not a length in um (such as 10u)} {size: ng is missing from 'w 10u l 0.3u'} {size: ng = 0 is below 1} {size: size must be a dict of w, l and ng, got 'x'}}

test ports-mirror {mirror ports} {
    lsort [dict keys [dict get [beltank::mirror_plan $tail] ports]]
} {bulk out ref s}

test summary-um {the summary gives sizes and ports in um} {
    set summary [beltank::summary [beltank::xpair_plan $core]]
    list [dict get $summary size] [dict get $summary ports d1]
} {{12.500 13.030} {m2 1.005 1.515 1.205 3.515}}

# PARAMETER ERRORS
set cases {
    unknown-key     xpair  {type n w 10 l 0.13 fingers 4 colour red}  {xpair: colour is not a parameter*}
    missing-key     xpair  {type n w 10 l 0.13}                        {xpair: fingers is missing}
    missing-ratio   mirror {type n w 10 l 0.13 fingers 2}              {mirror: ratio is missing}
    not-a-dict      xpair  {type n w}                                  {xpair: parameters must be a dict*}
    bad-type        xpair  {type x w 10 l 0.13 fingers 4}              {xpair: type = 'x' must be one of n, p}
    w-kit           xpair  {type n w 0.145 l 0.13 fingers 4}           {xpair: w = 0.145 um is below 0.15 um, the kit's minimum}
    w-row           xpair  {type n w 1.015 l 0.13 fingers 4}           {xpair: w = 1.015 um is below 1.02 um, the width that the three Metal2 tracks*}
    w-high          xpair  {type n w 20.005 l 0.13 fingers 4}          {xpair: w = 20.005 um is above 20 um}
    w-grid          xpair  {type n w 10.001 l 0.13 fingers 4}          {xpair: w = 10.001 um is off the 0.005 um grid}
    w-text          xpair  {type n w wide l 0.13 fingers 4}            {xpair: w = 'wide' is not a number}
    l-kit           xpair  {type n w 10 l 0.125 fingers 4}             {xpair: l = 0.125 um is below 0.13 um, the kit's minimum}
    l-kit-mirror    mirror {type p w 4 l 0.125 fingers 2 ratio 4}      {mirror: l = 0.125 um is below 0.13 um, the kit's minimum}
    w-kit-mirror    mirror {type p w 0.1 l 0.5 fingers 2 ratio 4}      {mirror: w = 0.1 um is below 0.15 um, the kit's minimum}
    fingers-zero    xpair  {type n w 10 l 0.13 fingers 0}              {xpair: fingers = 0 is below 4}
    fingers-odd     xpair  {type n w 10 l 0.13 fingers 6}              {xpair: fingers = 6 must be a multiple of 4*}
    fingers-high    xpair  {type n w 10 l 0.13 fingers 68}             {xpair: fingers = 68 is above 64}
    fingers-text    xpair  {type n w 10 l 0.13 fingers 4.0}            {xpair: fingers = '4.0' is not a whole number}
    mirror-zero     mirror {type p w 4 l 0.5 fingers 0 ratio 4}        {mirror: fingers = 0 is below 2}
    mirror-odd      mirror {type p w 4 l 0.5 fingers 3 ratio 4}        {mirror: fingers = 3 must be even*}
    ratio-fraction  mirror {type p w 4 l 0.5 fingers 2 ratio 2.5}      {mirror: ratio = '2.5' is not a whole number}
    ratio-zero      mirror {type p w 4 l 0.5 fingers 2 ratio 0}        {mirror: ratio = 0 is below 1}
    ratio-high      mirror {type p w 4 l 0.5 fingers 2 ratio 101}      {mirror: ratio = 101 is above 100}
    rows-zero       mirror {type p w 4 l 0.5 fingers 2 ratio 50 rows 0} {mirror: rows = 0 is below 1}
    rows-high       mirror {type p w 4 l 0.5 fingers 2 ratio 50 rows 5} {mirror: rows = 5 is above 4}
    rows-uneven     mirror {type p w 4 l 0.5 fingers 2 ratio 50 rows 2} {mirror: rows = 2 does not divide the 51 pairs*}
    rows-reference  mirror {type p w 4 l 0.5 fingers 2 ratio 3 rows 2}  {mirror: rows = 2 splits the 1 reference pairs unevenly*}
    rows-order      mirror {type p w 4 l 0.5 fingers 4 ratio 1 rows 2}  {mirror: rows = 2 leaves no symmetric order in a middle row*}
    ratio-asymmetric mirror {type p w 4 l 0.5 fingers 2 ratio 3}       {mirror: ratio = 3 with fingers = 2 leaves no symmetric order*}
    dummies-zero    xpair  {type n w 10 l 0.13 fingers 4 dummies 0}    {xpair: dummies = 0 is below 1}
    dummies-high    mirror {type p w 4 l 0.5 fingers 2 ratio 4 dummies 5} {mirror: dummies = 5 is above 4}
    ring-flag       xpair  {type n w 10 l 0.13 fingers 4 ring 2}       {xpair: ring = '2' must be 0 or 1}
    ring-width      xpair  {type n w 10 l 0.13 fingers 4 ring_width 0.295} {xpair: ring_width = 0.295 um is below 0.3 um*}
    ring-wide       mirror {type p w 4 l 0.5 fingers 2 ratio 4 ring_width 2.005} {mirror: ring_width = 2.005 um is above 2.000 um}
    box-short       guard_ring {type p box {0 0 4}}                    {guard_ring: box = '0 0 4' must be four numbers*}
    box-text        guard_ring {type p box {0 0 4 x}}                  {guard_ring: box = '0 0 4 x' must be four numbers*}
    box-small       guard_ring {type p box {0 0 0.295 4}}              {guard_ring: box = '0 0 0.295 4' must be at least 0.3 um*}
    ring-type       guard_ring {type x box {0 0 4 4}}                  {guard_ring: type = 'x' must be one of n, p}
    ring-narrow     guard_ring {type n box {0 0 4 4} width 0.295}      {guard_ring: width = 0.295 um is below 0.3 um*}
    ring-broad      guard_ring {type n box {0 0 4 4} width 2.005}      {guard_ring: width = 2.005 um is above 2.000 um}
    ring-missing    guard_ring {type n}                                {guard_ring: box is missing}
}
foreach {name kind params pattern} $cases {
    test param-$name "refused: $params" {
        set message [refusal [list beltank::${kind}_plan $params]]
        expr {[string match $pattern $message] ? "refused" : $message}
    } refused
}

# just inside each limit
set accepted {
    w-row       xpair  {type n w 1.02 l 0.13 fingers 4}
    w-high      xpair  {type n w 20 l 0.13 fingers 4}
    l-kit       xpair  {type n w 10 l 0.13 fingers 4}
    fingers-max xpair  {type n w 10 l 0.13 fingers 64}
    ratio-max   mirror {type p w 4 l 0.5 fingers 2 ratio 100}
    ratio-one   mirror {type p w 4 l 0.5 fingers 4 ratio 1}
    rows-tail   mirror {type p w 4 l 0.5 fingers 2 ratio 50 rows 3}
    rows-max    mirror {type n w 2 l 1 fingers 4 ratio 5 rows 4}
    ring-width  xpair  {type n w 10 l 0.13 fingers 4 ring_width 0.3}
    ring-wide   mirror {type p w 4 l 0.5 fingers 2 ratio 4 ring_width 2}
    ring-broad  guard_ring {type n box {0 0 4 4} width 2}
    box-small   guard_ring {type p box {0 0 0.3 4}}
}
foreach {name kind params} $accepted {
    test limit-$name "accepted: $params" {
        refusal [list beltank::${kind}_plan $params]
    } {no error}
}

# Exit status, printed lines and error text of one run of command with args; the error
# text goes through the file errors. Only a child's exit status is taken as a result.
proc command_run {errors command args} {
    set status 0
    if {[catch {exec {*}$command {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [list $status [split $output \n] $message]
}

# The primitive and parameters that layout/NAME.tcl draws with one of kinds, as {kind params}.
# The script runs in an interpreter of its own, in which the drawing calls only record
# their arguments.
proc layout_sample {name kinds} {
    set child [interp create]
    $child eval [list lappend auto_path [file join $::root lib]]
    $child eval {
        package require beltank
        set ::drawn {}
        proc gds {args} {}
        proc quit {args} {}
    }
    foreach kind $kinds {
        $child eval [list proc beltank::$kind {cell params args} "lappend ::drawn $kind \$cell \$params"]
    }
    set here [pwd]
    cd $::root
    set status [catch {$child eval [list source [file join layout $name.tcl]]} message]
    cd $here
    set drawn [$child eval {set ::drawn}]
    interp delete $child
    if {$status} {
        error "layout/$name.tcl: $message"
    }
    if {[llength $drawn] != 3 || [lindex $drawn 1] ne $name} {
        error "layout/$name.tcl does not draw exactly one [join $kinds { or }] named $name"
    }
    return [list [lindex $drawn 0] [lindex $drawn 2]]
}

# FAULT PATCHES
# signoff plants each fault with patch -p1; a patch whose context the sources have moved away
# from would fail there, after the whole run
test faults-apply {every patch of tests/faults applies to the sources exactly, without offset or fuzz} {
    lmap path [lsort [glob -directory [file join $root tests faults] *.patch]] {
        set status [catch {exec patch --dry-run -p1 -d $root -i $path} output]
        list [file tail $path] [expr {$status == 0 && ![regexp -nocase {offset|fuzz|failed} $output]}]
    }
} {{half_buffer_tail.patch 1} {half_tail.patch 1} {missing_guard_ring.patch 1}}

source [file join $root tests spiral.tcl]
source [file join $root tests varactor.tcl]
source [file join $root tests measure.tcl]
source [file join $root tests bench.tcl]
source [file join $root tests segments.tcl]
source [file join $root tests vco.tcl]
source [file join $root tests mux.tcl]
source [file join $root tests varactor_array.tcl]
source [file join $root tests pad.tcl]
source [file join $root tests pad_layout.tcl]
source [file join $root tests wide_metal.tcl]
source [file join $root tests latchup.tcl]
source [file join $root tests guard_ring.tcl]
source [file join $root tests antenna.tcl]
source [file join $root tests device.tcl]
source [file join $root tests ladder.tcl]
source [file join $root tests mim.tcl]
source [file join $root tests cuts.tcl]
source [file join $root tests buffer_input.tcl]
source [file join $root tests vco_runs.tcl]
source [file join $root tests tank_share.tcl]
source [file join $root tests noise.tcl]
source [file join $root tests loss_budget.tcl]

foreach line $listed_misses {
    puts "listed miss: $line"
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
