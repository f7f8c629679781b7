namespace eval beltank {
    variable row_defaults {dummies 2 ring 1 ring_width 0.5}
    # Metal3 collectors of a mirror of several rows: s and out carry the tail current
    variable mirror_collector {ref 500 s 2000 out 2000}
}

proc beltank::device_params {primitive params} {
    variable kit_wmin_nm
    variable kit_lmin_nm
    set type [choice $primitive type [dict get $params type] {n p}]
    set w [length $primitive w [dict get $params w] $kit_wmin_nm "the kit's minimum"]
    set w [length $primitive w [dict get $params w] [row_wmin] \
               "the width that the three Metal2 tracks of a row need"]
    if {$w > 20000} {
        fail $primitive w "= [dict get $params w] um is above 20 um"
    }
    set l [length $primitive l [dict get $params l] $kit_lmin_nm "the kit's minimum"]
    if {$l > 10000} {
        fail $primitive l "= [dict get $params l] um is above 10 um"
    }
    set dummies [whole $primitive dummies [dict get $params dummies] 1 4]
    set ring [flag $primitive ring [dict get $params ring]]
    set ring_width [length $primitive ring_width [dict get $params ring_width] \
                        $beltank::rule::ring_min "the width that holds a contact row"]
    if {$ring_width > $beltank::rule::ring_max} {
        fail $primitive ring_width "= [dict get $params ring_width] um is above [um $beltank::rule::ring_max] um"
    }
    return [list $type $w $l $dummies $ring $ring_width]
}

# CROSS-COUPLED PAIR
# Device A drains to d1 and is gated by d2, device B the other way round.
proc beltank::xpair_order {fingers} {
    set order {}
    for {set i 0} {$i < $fingers / 4} {incr i} {
        lappend order A B B A
    }
    return $order
}

proc beltank::xpair_plan {params} {
    variable row_defaults
    set params [take xpair $params {type w l fingers} $row_defaults]
    lassign [device_params xpair $params] type w l dummies ring ring_width
    set fingers [whole xpair fingers [dict get $params fingers] 4 64]
    if {$fingers % 4 != 0} {
        fail xpair fingers "= $fingers must be a multiple of 4 for the ABBA order"
    }
    set devices {
        A {drain d1 gate d2 side top}
        B {drain d2 gate d1 side bottom}
    }
    set order [xpair_order $fingers]
    set row [row_plan $type $w $l $order $devices $dummies {d2 s d1}]
    set plan [finish $type $row $ring $ring_width]
    dict set plan order $order
    return $plan
}

# CURRENT MIRROR
# The reference has 'fingers' fingers, the output ratio times as many.
proc beltank::mirror_order {fingers ratio} {
    set reference [expr {$fingers / 2}]
    set total [expr {$reference * (1 + $ratio)}]
    if {$total % 2 == 0 && $reference % 2 == 1} {
        return ""
    }
    set half [expr {$total / 2}]
    set left [lrepeat $half O]
    set placed [expr {$reference / 2}]
    for {set k 0} {$k < $placed} {incr k} {
        lset left [expr {int(($k + 0.5) * $half / $placed)}] R
    }
    set order $left
    if {$total % 2 == 1} {
        lappend order [expr {$reference % 2 ? "R" : "O"}]
    }
    return [concat $order [lreverse $left]]
}

proc beltank::mirror_plan {params} {
    variable row_defaults
    set params [take mirror $params {type w l fingers ratio} [dict merge $row_defaults {rows 1}]]
    lassign [device_params mirror $params] type w l dummies ring ring_width
    set fingers [whole mirror fingers [dict get $params fingers] 2 16]
    if {$fingers % 2 != 0} {
        fail mirror fingers "= $fingers must be even, the fingers go in pairs around a drain"
    }
    set ratio [whole mirror ratio [dict get $params ratio] 1 100]
    set rows [whole mirror rows [dict get $params rows] 1 4]
    set devices {
        R {drain ref gate ref side top}
        O {drain out gate ref side top}
    }
    if {$rows == 1} {
        set order [mirror_order $fingers $ratio]
        if {$order eq ""} {
            fail mirror ratio "= $ratio with fingers = $fingers leaves no symmetric order (use an even fingers/2 or an even ratio)"
        }
        set row [row_plan $type $w $l $order $devices $dummies {ref s out}]
        set plan [finish $type $row $ring $ring_width]
        dict set plan order $order
        return $plan
    }
    set orders [mirror_row_orders $fingers $ratio $rows]
    set plan [mirror_rows $type $w $l $orders $devices $dummies $ring $ring_width]
    dict set plan order $orders
    return $plan
}

# A mirror in rows, folded into the first row count of choices (each 2 to 4) that its pairs
# split into as mirror_plan requires. Refuses a mirror that none of them folds, or any other
# parameter error of mirror_plan, before drawing.
proc beltank::mirror_fold {params choices} {
    if {[llength $choices] == 0} {
        fail mirror rows "choices are empty"
    }
    foreach rows $choices {
        whole mirror rows $rows 2 4
        if {[catch {mirror_plan [dict merge $params [list rows $rows]]} plan options]} {
            if {[lrange [dict get $options -errorcode] 0 3] ne {BELTANK PARAM mirror rows}} {
                return -options $options $plan
            }
            continue
        }
        return $plan
    }
    fail mirror rows "= none of [join $choices {, }] folds this mirror"
}

# Orders of the rows of a mirror of several rows: every row holds the same number of pairs, the
# reference pairs sit in the middle row, or are shared by the two middle rows, and each row
# reads the same from both ends.
proc beltank::mirror_row_orders {fingers ratio rows} {
    set reference [expr {$fingers / 2}]
    set total [expr {$reference * (1 + $ratio)}]
    if {$total % $rows} {
        fail mirror rows "= $rows does not divide the $total pairs of fingers evenly"
    }
    set each [expr {$total / $rows}]
    set middle [expr {$rows % 2 ? [list [expr {$rows / 2}]] : [list [expr {$rows / 2 - 1}] [expr {$rows / 2}]]}]
    if {$reference % [llength $middle]} {
        fail mirror rows "= $rows splits the $reference reference pairs unevenly between the middle rows"
    }
    set share [expr {$reference / [llength $middle]}]
    set orders {}
    for {set index 0} {$index < $rows} {incr index} {
        if {$index ni $middle} {
            lappend orders [lrepeat $each O]
            continue
        }
        set outputs [expr {$each - $share}]
        set order ""
        if {$outputs > 0 && $outputs % $share == 0} {
            set order [mirror_order [expr {2 * $share}] [expr {$outputs / $share}]]
        }
        if {$order eq ""} {
            fail mirror rows "= $rows leaves no symmetric order in a middle row ($share reference and $outputs output pairs)"
        }
        lappend orders $order
    }
    return $orders
}

# Rows of one mirror stacked inside one ring. The rows' tracks are joined at both ends by
# Metal3 collectors, so that each row's current leaves it at both ends, and the ports are on
# the collectors at the left end.
proc beltank::mirror_rows {type w l orders devices dummies ring ring_width} {
    upvar #0 beltank::rule::via via
    variable mirror_collector
    set shapes {}
    set y 0
    set tracks {}
    foreach order $orders {
        set row [row_plan $type $w $l $order $devices $dummies {ref s out}]
        set row_shapes [dict get $row shapes]
        if {$type eq "p"} {
            set row_shapes [lrange $row_shapes 1 end]
        }
        lassign [bbox $row_shapes] x0 y0 x1 y1
        set lift [expr {$y - $y0}]
        lappend shapes {*}[shift $row_shapes 0 $lift]
        foreach label [dict get $row labels] {
            lassign $label net layer a b c d
            dict lappend tracks $net [list [expr {$b + $lift}] [expr {$d + $lift}]]
        }
        set y [expr {$y + $y1 - $y0 + $beltank::rule::row_gap}]
    }

    # collectors at both ends: ref narrow, s and out wide enough for the tail's current
    set m2 [lsearch -all -inline -exact -index 0 $shapes m2]
    lassign [bbox $m2] t0 - t1 -
    set top [expr {$y - $beltank::rule::row_gap}]
    set labels {}
    set collectors {}
    foreach end {left right} {
        set x [expr {$end eq "left" ? $t0 : $t1}]
        set step [expr {$end eq "left" ? 1 : -1}]
        foreach net {ref s out} {
            set width [dict get $mirror_collector $net]
            set a [expr {$end eq "left" ? $x : $x - $width}]
            set b [expr {$a + $width}]
            lappend shapes [list m3 $a 0 $b $top]
            lappend collectors [list $net m3 $a 0 $b $top]
            foreach span [dict get $tracks $net] {
                lassign $span c d
                lappend shapes [list via2 [expr {$a + 100}] [expr {$c + 100}] [expr {$b - 100}] [expr {$d - 100}]]
            }
            if {$end eq "left"} {
                lappend labels [list $net m3 $a 0 $b [expr {min($top, 1000)}]]
            }
            set x [expr {$x + $step * ($width + $beltank::rule::m3_wide_space)}]
        }
    }
    if {$type eq "p"} {
        lassign [bbox $shapes] x0 y0 x1 y1
        set nwell_pdiff $beltank::rule::nwell_pdiff
        set shapes [linsert $shapes 0 [list nwell [expr {$x0 - $nwell_pdiff}] [expr {$y0 - $nwell_pdiff}] \
                                           [expr {$x1 + $nwell_pdiff}] [expr {$y1 + $nwell_pdiff}]]]
    }
    # the collectors and the rows' tracks ride through finish as labels, which it moves with
    # the shapes
    set count [llength $labels]
    set spans {}
    dict for {net list} $tracks {
        foreach span $list {
            lassign $span c d
            lappend spans [list $net m2 $t0 $c $t1 $d]
        }
    }
    set plan [finish $type [dict create shapes $shapes labels [concat $labels $collectors $spans] \
                              fingers [concat {*}$orders] track_width [tracks $w]] $ring $ring_width]
    set moved [dict get $plan labels]
    set last [expr {$count + [llength $collectors] - 1}]
    set bars [dict create]
    foreach bar [lrange $moved $count $last] {
        dict lappend bars [lindex $bar 0] [lrange $bar 2 end]
    }
    set first [expr {$last + 1}]
    set end [expr {$last + [llength $spans]}]
    set rows [dict create]
    foreach span [lrange $moved $first $end] {
        dict lappend rows [lindex $span 0] [list [lindex $span 3] [lindex $span 5]]
    }
    set labels [concat [lrange $moved 0 [expr {$count - 1}]] [lrange $moved [expr {$end + 1}] end]]
    set ports [dict create]
    foreach label $labels {
        dict set ports [lindex $label 0] [lrange $label 1 end]
    }
    dict set plan labels $labels
    dict set plan ports $ports
    dict set plan collectors $bars
    dict set plan tracks $rows
    return $plan
}

# GUARD RING
proc beltank::guard_ring_plan {params} {
    set params [take guard_ring $params {type box} {width 0.5}]
    set type [choice guard_ring type [dict get $params type] {n p}]
    set box [dict get $params box]
    if {[llength $box] != 4} {
        fail guard_ring box "= '$box' must be four numbers x0 y0 x1 y1 in um"
    }
    set nm {}
    foreach value $box {
        if {![string is double -strict $value]} {
            fail guard_ring box "= '$box' must be four numbers x0 y0 x1 y1 in um"
        }
        lappend nm [length guard_ring box $value -1000000000]
    }
    lassign $nm x0 y0 x1 y1
    if {$x1 - $x0 < $beltank::rule::ring_min || $y1 - $y0 < $beltank::rule::ring_min} {
        fail guard_ring box "= '$box' must be at least 0.3 um on each side"
    }
    set width [length guard_ring width [dict get $params width] \
                   $beltank::rule::ring_min "the width that holds a contact row"]
    if {$width > $beltank::rule::ring_max} {
        fail guard_ring width "= [dict get $params width] um is above [um $beltank::rule::ring_max] um"
    }
    set ring [ring_plan $type $nm $width]
    return [dict create shapes [dict get $ring shapes] \
                labels [list [concat bulk [dict get $ring label]]] \
                ports [dict create bulk [dict get $ring label]] \
                outer [dict get $ring outer] ring_box $nm]
}

# DRAWING
proc beltank::in_magic {} {
    return [expr {[info commands ::magic::paint] ne ""}]
}

proc beltank::draw {cell plan} {
    if {![in_magic]} {
        error "beltank: drawing needs Magic"
    }
    set order {
        nwell
        ndiff pdiff psd nsd ndiode pdiode
        poly
        ndc pdc psc nsc pc ndic pdic
        m1 via1 m2 via2 m3 via3 m4 via4 m5
        mimcap mimcc m6 via5 via6 m7
        glass
    }
    ::magic::load $cell -silent
    ::magic::box values 0 0 0 0
    foreach layer $order {
        foreach shape [dict get $plan shapes] {
            if {[lindex $shape 0] ne $layer} continue
            lassign [lrange $shape 1 end] x0 y0 x1 y1
            ::magic::box values [um $x0] [um $y0] [um $x1] [um $y1]
            ::magic::paint $layer
        }
    }
    set index 1
    foreach label [dict get $plan labels] {
        lassign $label name layer x0 y0 x1 y1
        ::magic::box values [um $x0] [um $y0] [um $x1] [um $y1]
        ::magic::label $name c $layer
        ::magic::port make $index
        incr index
    }
    # inner nets that keep their names in the extraction, without being ports
    if {[dict exists $plan nets]} {
        foreach label [dict get $plan nets] {
            lassign $label name layer x0 y0 x1 y1
            ::magic::box values [um $x0] [um $y0] [um $x1] [um $y1]
            ::magic::label $name c $layer
        }
    }
    ::magic::select clear
}

# The Metal2 track of a row plan that carries net, as {x0 y0 x1 y1}: the track that its
# label starts.
proc beltank::track_span {plan net} {
    foreach label [dict get $plan labels] {
        lassign $label name layer x0 y0 x1 y1
        if {$name ne $net} continue
        foreach shape [dict get $plan shapes] {
            lassign $shape kind a b c d
            if {$kind eq "m2" && $a == $x0 && $b == $y0 && $d == $y1} {
                return [list $a $b $c $d]
            }
        }
    }
    error "beltank: the plan has no Metal2 track '$net'"
}

# Draws a plan with flattened PCells placed as child cells. placed holds {name x y} in nm,
# the PCell's origin at x y; each NAME is read from gds/NAME.gds.
proc beltank::draw_with_pcells {cell plan placed {gds build/pcell}} {
    if {![in_magic]} {
        error "beltank: drawing needs Magic"
    }
    set names [lsort -unique [lmap item $placed {lindex $item 0}]]
    foreach name $names {
        set file [file join $gds $name.gds]
        if {![file readable $file]} {
            error "beltank: no PCell '$name' at $file (make layout writes it)"
        }
    }
    foreach name $names {
        if {[::magic::cellname list exists $name] eq "0"} {
            set readonly [::magic::gds readonly]
            ::magic::gds readonly true
            ::magic::gds read [file join $gds $name.gds]
            ::magic::gds readonly $readonly
        }
    }
    draw $cell $plan
    ::magic::load $cell -silent
    foreach item $placed {
        lassign $item name x y
        ::magic::box values [um $x] [um $y] [um $x] [um $y]
        ::magic::getcell $name child 0 0 parent [um $x] [um $y]
    }
    ::magic::select clear
}

# A summary in um for the caller: size, ports and ring box.
proc beltank::summary {plan} {
    set ports [dict create]
    dict for {name rect} [dict get $plan ports] {
        set layer [lindex $rect 0]
        set coords {}
        foreach value [lrange $rect 1 end] {lappend coords [um $value]}
        dict set ports $name [concat $layer $coords]
    }
    set result [dict create ports $ports]
    if {[dict exists $plan size]} {
        dict set result size [list [um [lindex [dict get $plan size] 0]] [um [lindex [dict get $plan size] 1]]]
    }
    foreach key {order fingers} {
        if {[dict exists $plan $key]} {
            dict set result $key [dict get $plan $key]
        }
    }
    return $result
}

proc beltank::xpair {cell params} {
    set plan [xpair_plan $params]
    draw $cell $plan
    return [summary $plan]
}

proc beltank::mirror {cell params} {
    set plan [mirror_plan $params]
    draw $cell $plan
    return [summary $plan]
}

proc beltank::guard_ring {cell params} {
    set plan [guard_ring_plan $params]
    draw $cell $plan
    return [summary $plan]
}
