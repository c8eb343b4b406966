source [file join [file dirname [info script]] .. scripts tot.tcl]
source [file join [file dirname [info script]] .. scripts enc.tcl]

set directory $env(SIGNOFF_DIR)
set level [expr {$env(SIGNOFF_VDD) / 2.0}]

foreach row [tot::read_manifest [file join $directory manifest.txt]] {
    lassign $row charge leakage hit_time file
    set table [waveform::read [file join $directory $file]]
    set pulse [tot::measure $table $hit_time $level]
    if {$pulse eq ""} {
        error "no ToT for $charge e- at $leakage A"
    }
    dict lappend charges $leakage $charge
    dict lappend tots $leakage [dict get $pulse tot]
    if {$leakage == 0 && $charge in {4000 25000}} {
        set delay($charge) [tot::delay $table $hit_time [dict get $pulse rise]]
        if {$charge == 25000} {
            set tot_25ke [dict get $pulse tot]
            set slope [tot::trailing_slope $table $hit_time]
        }
    }
}

set inl {}
foreach leakage [dict keys $charges] {
    set points [dict get $charges $leakage]
    set values [dict get $tots $leakage]
    set full_scale [lindex $values [lsearch -exact $points 25000]]
    set figure [tot::inl_pct $points $values $full_scale]
    puts "inl_pct_[expr {$leakage == 0 ? "0na" : "1na"}] = [format %.4g $figure]"
    lappend inl $figure
}
if {[llength $inl] != 2} {
    error "expected ToT curves at two leakage currents, found [llength $inl]"
}

set spectrum [waveform::read [file join $directory spectrum.dat]]
set noise_rms [enc::integrate [dict get $spectrum frequency] [dict get $spectrum density]]

# ToT of a 15 ke- hit on each leakage's curve, and its change with 1 nA
set tot_15ke {}
foreach leakage [lsort -real [dict keys $charges]] {
    lappend tot_15ke [tot::at_charge [dict get $charges $leakage] [dict get $tots $leakage] 15000]
}
lassign $tot_15ke without with

puts "inl_pct = [format %.4g [tot::worst {*}$inl]]"
puts "tot_15ke_leakage_pct = [format %.3g [tot::error_pct $with $without]]"
puts "tot_25ke_us = [format %.4g [expr {$tot_25ke * 1e6}]]"
puts "disc_delay_4ke_ns = [format %.4g [expr {$delay(4000) * 1e9}]]"
puts "disc_delay_25ke_ns = [format %.4g [expr {$delay(25000) * 1e9}]]"
puts "jitter_ns = [format %.4g [expr {$noise_rms / $slope * 1e9}]]"
