# writes the datasheet's results table from the values of a whole signoff run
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
