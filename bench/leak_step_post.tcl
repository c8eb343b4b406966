source [file join [file dirname [info script]] .. scripts waveform.tcl]

set directory $env(SIGNOFF_DIR)
set table [waveform::read [file join $directory leak_step.dat]]
set times [dict get $table time]
if {[lindex $times end] < 85e-6} {
    error "the record ends at [lindex $times end] s, before the leakage returns to 0"
}

set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set out [dict get $table out]
set vth [dict get $table vth]
set margins [lmap value $out threshold $vth {expr {$value - $threshold}}]
puts "disc_pulses = [waveform::count_pulses $times [dict get $table disc] $level 1e-6]"
puts "least_margin_mv = [format %.4g [expr {[waveform::extreme $times $margins 1e-6 85e-6 min] * 1e3}]]"
