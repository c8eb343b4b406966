source [file join [file dirname [info script]] .. scripts enc.tcl]

set directory $env(SIGNOFF_DIR)

# diode currents and the resting margin, as the deck wrote them
set channel [open [file join $directory leakage.txt]]
foreach line [split [string trim [read $channel]] \n] {
    lassign $line name value
    set figures($name) $value
}
close $channel
foreach name {leak_0na leak_1na margin_1na} {
    if {![info exists figures($name)] || ![string is double -strict $figures($name)]} {
        error "leakage.txt holds no number for $name"
    }
}
if {abs($figures(leak_1na) - 1e-9) > 0.01e-9 || abs($figures(leak_0na)) > 0.01e-9} {
    error "diode leakage is [format %.4g $figures(leak_0na)] A and [format %.4g $figures(leak_1na)] A, not 0 and 1 nA"
}

# enc at each leakage
foreach leakage {0na 1na} {
    set spectrum [waveform::read [file join $directory spectrum_$leakage.dat]]
    set hit [waveform::read [file join $directory hit_$leakage.dat]]
    set frequencies($leakage) [dict get $spectrum frequency]
    set densities($leakage) [dict get $spectrum density]
    set noise_rms($leakage) [enc::integrate $frequencies($leakage) $densities($leakage)]
    set peak($leakage) [enc::peak [dict get $hit time] [dict get $hit out] 1e-6 1e-6]
    set enc($leakage) [enc::electrons $noise_rms($leakage) $peak($leakage) 1000]
    puts "noise_rms_${leakage}_uv = [format %.4g [expr {$noise_rms($leakage) * 1e6}]]"
    puts "peak_1ke_${leakage}_mv = [format %.4g [expr {$peak($leakage) * 1e3}]]"
    puts "enc_${leakage}_e = [format %.4g $enc($leakage)]"
}
puts "leak_1na_na = [format %.4g [expr {$figures(leak_1na) * 1e9}]]"
puts "enc_e = [format %.4g [enc::worse $enc(0na) $enc(1na)]]"

# noise firing at 1 nA
set crossing_rate [enc::zero_crossing_rate $frequencies(1na) $densities(1na)]
set rate [enc::firing_rate $crossing_rate $noise_rms(1na) $figures(margin_1na)]
puts "crossing_rate_mhz = [format %.4g [expr {$crossing_rate * 1e-6}]]"
puts "rest_margin_1na_mv = [format %.4g [expr {$figures(margin_1na) * 1e3}]]"
puts "noise_firing_per_s = [format %.4g $rate]"
