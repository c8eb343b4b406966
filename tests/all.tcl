# known misses are test names listed in tests/misses.txt; they are printed and do not fail the run
set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here misses.txt]]} {
    set channel [open [file join $here misses.txt]]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne "" && ![string match #* [string trim $line]]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed 0
set listed 0
foreach file [lsort [glob -directory $here *.test]] {
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no summary line"
        incr failed
        continue
    }
    incr passed $pass
    foreach name [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        if {[string match "==== *" $name]} {
            continue
        }
        if {$name in $misses} {
            puts "listed miss: $name"
            incr listed
        } else {
            incr failed
        }
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped"
        incr failed $skip
    }
}
puts "scripts: $passed passed, $failed failed"
if {$listed > 0} {
    puts "listed misses: $listed"
}
exit [expr {$failed > 0}]
