source [file join [file dirname [info script]] helpers.tcl]
source [file join $project scripts enc.tcl]

test integrate-flat "1 uV/rtHz flat to 1 MHz is 1 mV rms" -body {
    format %.6g [enc::integrate {0 2.5e5 5e5 1e6} {1e-6 1e-6 1e-6 1e-6}]
} -result 0.001

test integrate-slope "a density falling as 1/f from 1 Hz to 1 kHz gives sqrt(1 - 1e-3) by fine steps" -body {
    set frequencies {}; set densities {}
    for {set i 0} {$i <= 3000} {incr i} {
        set frequency [expr {10 ** ($i / 1000.0)}]
        lappend frequencies $frequency
        lappend densities [expr {1.0 / $frequency}]
    }
    format %.4f [enc::integrate $frequencies $densities]
} -result 0.9995

test integrate-order "frequencies that fall fail" -body {
    enc::integrate {1e3 1e2} {1e-6 1e-6}
} -returnCodes error -match glob -result {*must rise*}

test peak-dip "a 12.6 mV dip after the hit is the peak" -body {
    lassign [sample {0 1.1 1e-6 1.1 1.07e-6 1.0874 2e-6 1.1} 1e-9] times values
    format %.4g [enc::peak $times $values 1e-6 5e-7]
} -result 0.0126

test peak-wrong-sign "a rise after the hit is no peak" -body {
    lassign [sample {0 1.1 1e-6 1.1 1.07e-6 1.2 2e-6 1.1} 1e-9] times values
    enc::peak $times $values 1e-6 5e-7
} -returnCodes error -match glob -result {*does not fall*}

test electrons "1.26 mV rms on 12.6 mV per ke- is 100 e-" -body {
    format %.4g [enc::electrons 1.26e-3 12.6e-3 1000]
} -result 100

test electrons-zero "a zero peak fails" -body {
    enc::electrons 1e-3 0 1000
} -returnCodes error -match glob -result {*positive*}

test crossing-rate-band "a flat band from 0 to 3 MHz crosses zero at 3 MHz over the square root of 3" -body {
    set frequencies {}; set densities {}
    for {set i 0} {$i <= 3000} {incr i} {
        lappend frequencies [expr {$i * 1e3}]
        lappend densities 1e-6
    }
    format %.4g [enc::zero_crossing_rate $frequencies $densities]
} -result 1.732e+06

test crossing-rate-scale "the rate does not move with the noise level" -body {
    set low [enc::zero_crossing_rate {0 1e6 2e6} {1e-7 1e-7 1e-7}]
    set high [enc::zero_crossing_rate {0 1e6 2e6} {1e-5 1e-5 1e-5}]
    expr {abs($low - $high) < 1e-6 * $low}
} -result 1

test crossing-rate-order "frequencies that fall fail" -body {
    enc::zero_crossing_rate {1e6 1e3} {1e-6 1e-6}
} -returnCodes error -match glob -result {*must rise*}

test crossing-rate-silent "a spectrum without noise fails" -body {
    enc::zero_crossing_rate {0 1e6} {0 0}
} -returnCodes error -match glob -result {*no noise*}

test firing-rate-rice "a margin of 4 sigma fires exp(-8) times the crossing rate" -body {
    format %.4g [enc::firing_rate 1e6 2e-3 8e-3]
} -result 335.5

test firing-rate-margin "doubling the margin from 2 to 4 sigma lowers the rate by exp(-6)" -body {
    set near [enc::firing_rate 1e6 1e-3 2e-3]
    set far [enc::firing_rate 1e6 1e-3 4e-3]
    format %.4g [expr {$near / $far}]
} -result 403.4

test firing-rate-sign "a threshold on the wrong side of the resting output fails" -body {
    enc::firing_rate 1e6 1e-3 -2e-3
} -returnCodes error -match glob -result {*margin*}

test worse-first "the worse of 190 and 180 is 190" -body {
    enc::worse 190 180
} -result 190

test worse-second "the worse of 180 and 190 is 190" -body {
    enc::worse 180 190
} -result 190

test worse-garbled "a figure that is no number fails" -body {
    enc::worse 180 nan_e
} -returnCodes error -match glob -result {*must be numbers*}

test spectrum-garbled "a garbled spectrum file fails before any figure" -body {
    set spectrum [waveform::read [file join $cases garbled_spectrum.dat]]
    enc::zero_crossing_rate [dict get $spectrum frequency] [dict get $spectrum density]
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
