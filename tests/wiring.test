source [file join [file dirname [info script]] helpers.tcl]
source [file join $project scripts wiring.tcl]

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

test total "in carries 1 + 0.5 + 4 + 0.25 fF, the other cell's 9 fF left out, names in any case" -body {
    set capacitors [wiring::read [read_case wiring_core.spice] csa_core]
    format %.3g [expr {[wiring::total $capacitors in] * 1e15}]
} -result 5.75

test between "in to out in both orders of the nets, and none between out and lk" -body {
    set capacitors [wiring::read [read_case wiring_core.spice] csa_core]
    list [format %.3g [expr {[wiring::between $capacitors in out] * 1e15}]] \
        [format %.3g [expr {[wiring::between $capacitors out in] * 1e15}]] \
        [wiring::between $capacitors out lk]
} -result {1.5 1.5 0.0}

test garbled "a capacitor line without a value fails" -body {
    wiring::read [read_case garbled_wiring.spice] csa_core
} -returnCodes error -match glob -result {*two nets and a value*}

test missing-cell "a netlist without the cell fails" -body {
    wiring::read [read_case wiring_core.spice] bias_gen
} -returnCodes error -match glob -result {*no subcircuit bias_gen*}

test schematic "a cell without wiring capacitors is not an extracted view and fails" -body {
    wiring::read ".subckt csa_core in out\nXM1 out in 0 0 n\n.ends" csa_core
} -returnCodes error -match glob -result {*not an extracted view*}

cleanupTests
