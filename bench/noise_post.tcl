source [file join [file dirname [info script]] .. scripts enc.tcl]

set directory $env(SIGNOFF_DIR)
set spectrum [waveform::read [file join $directory spectrum.dat]]
set hit [waveform::read [file join $directory hit.dat]]

set noise_rms [enc::integrate [dict get $spectrum frequency] [dict get $spectrum density]]
set peak [enc::peak [dict get $hit time] [dict get $hit out] 1e-6 1e-6]

puts "noise_rms_uv = [format %.4g [expr {$noise_rms * 1e6}]]"
puts "peak_1ke_mv = [format %.4g [expr {$peak * 1e3}]]"
puts "enc_e = [format %.4g [enc::electrons $noise_rms $peak 1000]]"
