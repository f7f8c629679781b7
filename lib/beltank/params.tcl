namespace eval beltank {
    variable grid_nm 5

    # KIT LIMITS FOR THE 1.2 V DEVICES
    variable kit_wmin_nm 150
    variable kit_lmin_nm 130
}

proc beltank::fail {primitive key message} {
    return -code error -errorcode [list BELTANK PARAM $primitive $key] \
        "$primitive: $key $message"
}

# Checks the keys of a parameter dict and fills in defaults. Every error is
# raised before the caller draws anything.
proc beltank::take {primitive given required defaults} {
    if {[catch {dict size $given}]} {
        fail $primitive parameters "must be a dict of key and value, got '$given'"
    }
    set allowed [concat $required [dict keys $defaults]]
    foreach key [dict keys $given] {
        if {$key ni $allowed} {
            fail $primitive $key "is not a parameter (allowed: [join [lsort $allowed] {, }])"
        }
    }
    foreach key $required {
        if {![dict exists $given $key]} {
            fail $primitive $key "is missing"
        }
    }
    return [dict merge $defaults $given]
}

# A length in um on the 5 nm grid, returned in nm.
proc beltank::length {primitive key value min_nm {min_reason ""}} {
    variable grid_nm
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail $primitive $key "= '$value' is not a number"
    }
    set exact [expr {$value * 1000.0}]
    set nm [expr {int(round($exact))}]
    if {abs($exact - $nm) > 1e-6 || $nm % $grid_nm != 0} {
        fail $primitive $key "= $value um is off the 0.005 um grid"
    }
    if {$nm < $min_nm} {
        set text "= $value um is below [format %g [expr {$min_nm / 1000.0}]] um"
        if {$min_reason ne ""} {
            append text ", $min_reason"
        }
        fail $primitive $key $text
    }
    return $nm
}

proc beltank::whole {primitive key value min {max ""}} {
    if {![string is entier -strict $value]} {
        fail $primitive $key "= '$value' is not a whole number"
    }
    if {$value < $min} {
        fail $primitive $key "= $value is below $min"
    }
    if {$max ne "" && $value > $max} {
        fail $primitive $key "= $value is above $max"
    }
    return [expr {$value + 0}]
}

proc beltank::choice {primitive key value choices} {
    if {$value ni $choices} {
        fail $primitive $key "= '$value' must be one of [join $choices {, }]"
    }
    return $value
}

proc beltank::flag {primitive key value} {
    if {$value ni {0 1}} {
        fail $primitive $key "= '$value' must be 0 or 1"
    }
    return $value
}

proc beltank::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# TABLES
# One entry a line: a name and the given columns, '#' starting a comment. check is called
# with the entry as a dict and returns "" or the reason the line is refused.
proc beltank::read_table {path kind columns check} {
    if {[catch {open $path} channel]} {
        error "$kind table: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {[catch {llength $line} count] || $count != [llength $columns] + 1} {
            error "$kind table: $path line $number needs name $columns, got '$line'"
        }
        set name [lindex $line 0]
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || [dict exists $table $name]} {
            error "$kind table: $path line $number has a bad or repeated name '$name'"
        }
        set entry [dict create]
        foreach key $columns value [lrange $line 1 end] {
            dict set entry $key $value
        }
        set reason [{*}$check $entry]
        if {$reason ne ""} {
            error "$kind table: $path line $number: $reason"
        }
        dict set table $name $entry
    }
    if {[dict size $table] == 0} {
        error "$kind table: $path holds no $kind"
    }
    return $table
}

# A plain decimal number, as the tables take them (no hex, NaN or exponent).
proc beltank::decimal {text} {
    return [regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $text]
}

# A schematic's device size {w 120u l 0.13u ng 12} as {finger width, length, fingers} in um,
# for the finger-row primitives.
proc beltank::finger_size {size} {
    if {[catch {dict size $size}]} {
        fail size size "must be a dict of w, l and ng, got '$size'"
    }
    set values {}
    foreach key {w l} {
        if {![dict exists $size $key]} {
            fail size $key "is missing from '$size'"
        }
        set value [dict get $size $key]
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?u$} $value -> number]} {
            fail size $key "= '$value' is not a length in um (such as 10u)"
        }
        lappend values [string trimright $value u]
    }
    if {![dict exists $size ng]} {
        fail size ng "is missing from '$size'"
    }
    set fingers [whole size ng [dict get $size ng] 1]
    lassign $values w l
    list [expr {$w / double($fingers)}] $l $fingers
}
