# study/tank_share.tcl: capacitance on the tank nodes by the net at the far end
source [file join $root study tank_share.tcl]

# by hand: tankp 2 + 10 + 0.5 + 1.5 = 14 fF, of it 2 to tankn, 10.5 to gates, 1.5 else;
# tankn 2 + 3 + 0.25 = 5.25 fF
set share_text [join {
    "* case"
    "C1 tankp tankn 2f"
    "C2 gp0 tankp 10f"
    "C3 tankp gn1 0.5fF"
    "C4 tankp vss 1.5e-15"
    "C5 vss tankn 0.003p"
    "C6 tankn tap3 0.25f"
    "C7 vss tune 7f"
    "C8 tankn gx 0"
    "R1 tankp vss 1k"} \n]

test share-hand {sums by far net against the hand sums, in f, fF, plain farads and p} {
    set sums [share::sums $share_text {tankp tankn}]
    lmap node {tankp tankn} {
        lmap part {total other gates rest} {format %.3f [dict get $sums $node $part]}
    }
} {{14.000 2.000 10.500 1.500} {5.250 2.000 0.000 3.250}}

test share-order {both orders of the ends give the same sums} {
    set swapped [regsub -all -line {^(C\S+) (\S+) (\S+) } $share_text {\1 \3 \2 }]
    expr {[share::sums $share_text {tankp tankn}] eq [share::sums $swapped {tankp tankn}]}
} 1

test share-garbled {a capacitor value that is not a number fails} -body {
    share::sums "C1 tankp vss 2x" {tankp tankn}
} -returnCodes error -result {capacitor value '2x' is not a number}

test share-short {a capacitor line without its value fails} -body {
    share::sums "C1 tankp vss" {tankp tankn}
} -returnCodes error -result {capacitor line 'C1 tankp vss' is not NAME NODE NODE VALUE}

test share-missing {the script fails on a netlist that is not there, and on one without the tank nodes} {
    set errors [file join $root build unit share_errors.txt]
    file mkdir [file dirname $errors]
    set case [file join $root build unit share_none.spice]
    set channel [open $case w]
    puts $channel "C1 a b 1f"
    close $channel
    list [lindex [command_run $errors tclsh [file join $root study tank_share.tcl] /nonexistent.spice] 0] \
        [lindex [command_run $errors tclsh [file join $root study tank_share.tcl] $case] 0]
} {1 1}
