namespace eval corners {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# The [[corner]] tables of the specification, as name -> dict of process, res, cap, vdd,
# temp, ind_q and bias_scale. Passives default to typical where a corner names none.
proc corners::read {path} {
    variable number
    if {[catch {open $path r} channel]} {
        throw {CORNERS INPUT} "cannot read $path"
    }
    set text [::read $channel]
    close $channel

    set corners [dict create]
    foreach block [lrange [split [regsub -all {\n\[\[corner\]\]\s*\n} \n$text \x01] \x01] 1 end] {
        regsub {\n\[.*} $block {} block
        set corner [dict create res typ cap typ]
        foreach line [split $block \n] {
            set line [string trim [regsub {#.*} $line {}]]
            if {$line eq ""} continue
            if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
                dict set corner $key $value
            } elseif {[regexp {^params\s*=\s*\{(.*)\}$} $line -> params]} {
                foreach pair [split $params ,] {
                    if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> key value]
                            || ![regexp $number $value]} {
                        throw {CORNERS INPUT} "$path: cannot read '$pair' in params"
                    }
                    dict set corner $key $value
                }
            } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value] && [regexp $number $value]} {
                dict set corner $key $value
            } else {
                throw {CORNERS INPUT} "$path: cannot read '$line' in a corner"
            }
        }
        foreach key {name process vdd temp ind_q bias_scale} {
            if {![dict exists $corner $key]} {
                throw {CORNERS INPUT} "$path: a corner has no $key"
            }
        }
        dict set corners [dict get $corner name] $corner
    }
    if {![dict size $corners]} {
        throw {CORNERS INPUT} "$path: no corner"
    }
    return $corners
}

# Writes a corner's model header into folder, the way signoff writes its own, with the
# kit's .spiceinit beside it, and returns the header's path.
proc corners::header {name corner folder root} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    dict with corner {}
    file copy -force [file join $models .. .spiceinit] $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel [join [list "* $name" \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerMOShv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".lib [file join $models cornerCAP.lib] cap_$cap" \
        ".lib [file join $models cornerHBT.lib] hbt_typ" \
        ".lib [file join $models cornerDIO.lib] dio_$process" \
        ".include [file join $models sg13g2_bondpad.lib]" \
        ".option seed=1" ".temp $temp" ".param vdd=$vdd" \
        ".param ind_q=$ind_q" ".param bias_scale=$bias_scale" \
        ".include \"[file join $root models spiral.lib]\""] \n]
    close $channel
    return $header
}

# Sets the environment in which signoff runs a command bench, for a run outside signoff at a
# corner: the header written into folder, the netlist, the folder and the corner's values.
proc corners::environment {name corner folder root netlist} {
    set ::env(SIGNOFF_HEADER) [header $name $corner $folder $root]
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_CORNER) $name
    set ::env(SIGNOFF_PROCESS) [dict get $corner process]
    set ::env(SIGNOFF_TEMP) [dict get $corner temp]
    set ::env(SIGNOFF_VDD) [dict get $corner vdd]
    set ::env(PDK) ihp-sg13g2
}

# Runs bench/SCRIPT in that environment and prints its figures and notes, each prefixed with
# the corner's name; fails with the bench's output when the bench fails.
proc corners::run_bench {root script name} {
    if {[catch {exec tclsh [file join $root bench $script] 2>@1} output]} {
        error $output
    }
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = } $line] || [regexp {^note:} $line]} {puts "$name.$line"}
    }
}
