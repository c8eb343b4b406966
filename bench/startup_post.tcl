source [file join [file dirname [info script]] .. scripts tot.tcl]

set directory $env(SIGNOFF_DIR)
set level [expr {$env(SIGNOFF_VDD) / 2.0}]

set settled_pulse [tot::measure [waveform::read [file join $directory settled.dat]] 50e-6 $level 10e-6]
if {$settled_pulse eq ""} {
    error "the settled hit gave no ToT"
}
set settled [dict get $settled_pulse tot]

set channel [open [file join $directory settled.txt]]
lassign [regexp -all -inline {\S+} [read $channel]] label lk_settled
close $channel
if {$label ne "lk_settled" || ![string is double -strict $lk_settled]} {
    error "settled.txt holds no lk value"
}

set delays {}
set tots {}
set rows [tot::read_manifest [file join $directory manifest.txt]]
if {[llength $rows] != 20} {
    error "expected 20 hits from 2.5 to 12 us, found [llength $rows]"
}
# the logic counts a rising disc edge once it is armed, 2.5 us after enable: a rising edge between
# arming and the hit would be an extra count, and disc high at the hit would merge with it, so
# either makes that hit read as missing
set armed 2.6e-6
foreach row $rows {
    lassign $row delay hit_time lk_release file
    set table [waveform::read [file join $directory $file]]
    set early {}
    foreach rise [waveform::crossings [dict get $table time] [dict get $table disc] $level rise] {
        if {$rise > $armed && $rise < $hit_time} {
            lappend early $rise
        }
    }
    if {$early ne ""} {
        puts "note: [format %.1f [expr {$delay * 1e6}]] us: disc rose at [format %.3g [lindex $early 0]] s, before the hit"
        set pulse {}
    } elseif {[catch {tot::measure $table $hit_time $level [expr {$hit_time - 50e-9}]} pulse]} {
        puts "note: [format %.1f [expr {$delay * 1e6}]] us: $pulse"
        set pulse {}
    }
    lappend delays $delay
    lappend tots [expr {$pulse eq "" ? "" : [dict get $pulse tot]}]
}

set ready [tot::ready $delays $tots $settled 0.05]
puts "settled_tot_us = [format %.4g [expr {$settled * 1e6}]]"
puts "lk_error_mv = [format %.4g [expr {([lindex $rows 0 2] - $lk_settled) * 1e3}]]"
if {$ready eq ""} {
    puts "note: no hit from 2.5 to 12 us came within 5% of the settled ToT"
    puts "ready_us = 12.5"
} else {
    puts "ready_us = [format %.4g [expr {$ready * 1e6}]]"
}
