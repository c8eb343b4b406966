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

cleanupTests
