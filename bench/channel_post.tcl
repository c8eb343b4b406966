source [file join [file dirname [info script]] .. scripts waveform.tcl]
source [file join [file dirname [info script]] .. scripts tot.tcl]
source [file join [file dirname [info script]] .. scripts channel.tcl]

set table [waveform::read [file join $env(SIGNOFF_DIR) channel.dat]]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set times [dict get $table time]

set bins [channel::decode $times [dict get $table read] $level]
set overflow [expr {[waveform::at $times [dict get $table overflow_level] [expr {($channel::read_ns - 2) * 1e-9}]] > $level}]

# each hit's own ToT on the disc pin, in clocks
set counts {}
set hit $channel::first_hit_ns
set armed [expr {$channel::enable_ns * 1e-9 + $tot::arming_delay}]
foreach charge $channel::charges {
    set pulse [tot::measure $table [expr {$hit * 1e-9}] $level $armed]
    if {$pulse eq ""} {
        puts "note: no ToT on disc for the $charge e- hit"
        lappend counts -1
    } else {
        lappend counts [expr {[dict get $pulse tot] * 1e9 / $channel::period_ns}]
    }
    set armed [expr {($hit + 5000) * 1e-9}]
    incr hit $channel::hit_spacing_ns
}

set thresholds [channel::thresholds $channel::typical_counts]
set expected [lrepeat 16 0]
foreach index {0 1 2 3 4 5} {
    lset expected $index 1
}

puts "note: bins read [join $bins { }], hits' ToT in clocks [join [lmap count $counts {format %.1f $count}] { }]"
puts "hits_counted = [tcl::mathop::+ {*}$bins]"
puts "bin_errors = [channel::bin_errors $bins $expected]"
puts "job_errors = [channel::job_errors $bins $counts $thresholds $overflow]"
