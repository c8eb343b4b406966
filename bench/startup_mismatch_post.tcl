source [file join [file dirname [info script]] .. scripts tot.tcl]

set directory $env(SIGNOFF_DIR)
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set enable 0.1e-6
set armed [expr {$enable + $tot::arming_delay}]

# park falls 2 us after pd, which follows enable by three clocks
set release [expr {$enable + 2.03e-6}]
set hit [expr {$enable + 9e-6}]

set channel [open [file join $directory levels.txt]]
set levels [read $channel]
close $channel
set lk_settled [tot::read_level $levels lk_settled]
set lk_release [tot::read_level $levels lk_release]
set threshold [tot::read_level $levels vth]

set pulse [tot::measure [waveform::read [file join $directory settled.dat]] 1e-6 $level 0]
if {$pulse eq ""} {
    error "the settled hit gave no ToT"
}
set settled [dict get $pulse tot]
set wake [waveform::read [file join $directory wake.dat]]
set tot [tot::wake_hit $wake $hit $level $armed]
if {$tot eq ""} {
    puts "note: the hit 9 us after enable is spoilt"
}

puts "vth_v = [format %.4g $threshold]"
puts "settled_tot_us = [format %.4g [expr {$settled * 1e6}]]"
puts "lk_error_mv = [format %.4g [expr {($lk_release - $lk_settled) * 1e3}]]"
puts "tot_error_pct = [format %.3g [tot::error_pct $tot $settled]]"
puts "below_vth_us = [format %.3g [expr {[tot::below_after $wake $release $hit] * 1e6}]]"
