namespace eval wiring {}

# wiring capacitors of one subcircuit of an extracted netlist, as a list of {net net farads};
# every other element is skipped and the cell must hold at least one such capacitor
proc wiring::read {netlist cell} {
    set capacitors {}
    set inside 0
    set found 0
    set row 0
    foreach line [split $netlist \n] {
        incr row
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {![regexp -nocase {^c} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "netlist line $row: a capacitor needs two nets and a value: $line"
        }
        lassign $fields - first second value
        if {![string is double -strict $value] || $value < 0} {
            error "netlist line $row: '$value' is not a capacitance"
        }
        lappend capacitors [list [string tolower $first] [string tolower $second] $value]
    }
    if {!$found} {
        error "the netlist has no subcircuit $cell"
    }
    if {![llength $capacitors]} {
        error "subcircuit $cell holds no wiring capacitor, so it is not an extracted view"
    }
    return $capacitors
}

# total wiring capacitance on a net, to every other net
proc wiring::total {capacitors net} {
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {($first eq $net) != ($second eq $net)} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# wiring capacitance between two nets
proc wiring::between {capacitors net other} {
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {($first eq $net && $second eq $other) || ($first eq $other && $second eq $net)} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}
