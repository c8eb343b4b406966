source [file join [file dirname [info script]] helpers.tcl]
source [file join $project scripts waveform.tcl]

test crossings-rise "a ramp from 0 to 1 V over 1 us passes 0.25 V at 250 ns" -body {
    lassign [sample {0 0 1e-6 1 2e-6 0} 1e-8] times values
    format %.4g [lindex [waveform::crossings $times $values 0.25 rise] 0]
} -result 2.5e-07

test crossings-fall "the falling side passes 0.25 V at 1.75 us, not at the rising time" -body {
    lassign [sample {0 0 1e-6 1 2e-6 0} 1e-8] times values
    format %.4g [lindex [waveform::crossings $times $values 0.25 fall] 0]
} -result 1.75e-06

test pulse-after "the first pulse after 1 us is the second one" -body {
    lassign [sample {0 0 1e-7 1 2e-7 1 3e-7 0 1.5e-6 0 1.6e-6 1 2.6e-6 1 2.7e-6 0 3e-6 0} 1e-8] times values
    lmap edge [waveform::pulse_after $times $values 0.5 1e-6] {format %.4g $edge}
} -result {1.55e-06 2.65e-06}

test pulse-unfinished "a pulse that does not end in the record is no pulse" -body {
    lassign [sample {0 0 1e-6 0 1.1e-6 1 2e-6 1} 1e-8] times values
    waveform::pulse_after $times $values 0.5 0
} -result {}

test read-table "a written table reads back by column name" -setup {
    set path [write_table [makeFile {} table.dat] {time out} {{0 1.1} {1e-9 1.0}}]
} -body {
    dict get [waveform::read $path] out
} -result {1.1 1.0}

test read-missing "a missing file fails" -body {
    waveform::read [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*missing*}

test read-garbled "a garbled number fails" -body {
    waveform::read [file join $cases garbled_waveform.dat]
} -returnCodes error -match glob -result {*is not a number*}

test read-short-row "a row with a missing column fails" -body {
    waveform::read [file join $cases short_row_waveform.dat]
} -returnCodes error -match glob -result {*values for 3 columns*}

test count-pulses "three pulses after 1 us, one before it not counted" -body {
    lassign [sample {0 0 0.1e-6 1 0.3e-6 1 0.4e-6 0 2e-6 0 2.1e-6 1 2.2e-6 0 3e-6 0 3.1e-6 1 3.2e-6 0 4e-6 0 4.1e-6 1 5e-6 1} 1e-8] times values
    waveform::count_pulses $times $values 0.5 1e-6
} -result 3

test count-pulses-high-at-start "a pulse already high when counting starts is counted" -body {
    lassign [sample {0 0 0.5e-6 1 1.5e-6 1 1.6e-6 0 3e-6 0} 1e-8] times values
    waveform::count_pulses $times $values 0.5 1e-6
} -result 1

test count-pulses-quiet "a quiet record has no pulse" -body {
    lassign [sample {0 0.1 3e-6 0.2} 1e-8] times values
    waveform::count_pulses $times $values 0.5 0
} -result 0

test count-pulses-garbled "a garbled record fails" -body {
    set table [waveform::read [file join $cases garbled_waveform.dat]]
    waveform::count_pulses [dict get $table time] [dict get $table disc] 0.9 0
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
