package require tcltest
namespace import ::tcltest::*

set project [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $project tests cases]

# write a table in the form that ngspice wrdata gives
proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names { }]"
    foreach row $rows {
        puts $channel " [join $row { }]"
    }
    close $channel
    return $path
}

# piecewise-linear samples every step seconds
proc sample {corners step} {
    set times {}; set values {}
    set end [lindex $corners end-1]
    for {set i 0} {$i * $step <= $end + 1e-15} {incr i} {
        set time [expr {$i * $step}]
        lappend times $time
        lappend values [pwl $corners $time]
    }
    return [list $times $values]
}

proc pwl {corners time} {
    foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
        if {$t1 eq ""} break
        if {$time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}]
        }
    }
    return [lindex $corners end]
}
