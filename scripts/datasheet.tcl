# writes doc/datasheet.md from the values that a whole signoff run leaves in its spec folder
package require csv

lassign $argv values_path output_path
if {![file readable $values_path]} {
    puts stderr "no values at $values_path: run signoff run signoff/cestot.toml first"
    exit 1
}

set channel [open $values_path]
set header [csv::split [gets $channel]]
if {$header ne {row where value unit netlist}} {
    puts stderr "unexpected columns in $values_path: $header"
    exit 1
}
set rows {}
while {[gets $channel line] >= 0} {
    if {[string trim $line] eq ""} {
        continue
    }
    lassign [csv::split $line] row where value unit netlist
    if {![string is double -strict $value]} {
        puts stderr "$values_path: '$value' of $row at $where is not a number"
        exit 1
    }
    dict set table $row $where $value
    dict set units $row $unit
    dict set sources $row $netlist
    if {$row ni $rows} {
        lappend rows $row
    }
}
close $channel

set corners {}
foreach row $rows {
    foreach where [dict keys [dict get $table $row]] {
        if {$where ni $corners} {
            lappend corners $where
        }
    }
}

set out [open $output_path w]
puts $out "# cestot datasheet

This file is written by scripts/datasheet.tcl from the values of \`signoff run signoff/cestot.toml\`
(build/signoff/cestot/spec/values.csv), simulated in ngspice 45 with the kit's models. The
amplifier core (csa_core) is the netlist extracted from its layout, with its wiring capacitance,
and the other blocks are the schematic netlists that xschem writes. signoff labels a row
schematic in the last column while any block of its bench is still a schematic. The corners are tt (1.8 V, 27 C), ss (1.7 V,
0 C, resistors and capacitors high) and ff (1.9 V, 70 C, resistors and capacitors low). A column
marked temp=70 holds a row that the specification takes at 70 C. The limits are in the
specification and in signoff/cestot.toml, and unmet rows are listed with their reasons in
signoff/pending.
"
puts $out "| row | [join $corners { | }] | unit | from |"
puts $out "|---|[string repeat ---| [llength $corners]]---|---|"
foreach row $rows {
    set cells {}
    foreach where $corners {
        lappend cells [expr {[dict exists $table $row $where] ? [format %.4g [dict get $table $row $where]] : ""}]
    }
    puts $out "| $row | [join $cells { | }] | [dict get $units $row] | [dict get $sources $row] |"
}
close $out
