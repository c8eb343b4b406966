source [file join [file dirname [info script]] helpers.tcl]
source [file join $project scripts model.tcl]

# a hit at 1 us: out falls from 1.1 V to 0.9 V in 100 ns, then rises back at 0.1 mV/ns and
# overshoots to 1.105 V; disc rises 10 ns after out passes 1.082 V and falls 40 ns after it
# passes 1.085 V on the way back
proc hit_rows {} {
    set rows {}
    for {set i 0} {$i <= 5000} {incr i} {
        set time [expr {$i * 1e-9}]
        set out [pwl {0 1.1 1e-6 1.1 1.1e-6 0.9 3.15e-6 1.105 5e-6 1.105} $time]
        lappend rows [list $time $out 0.0 1.084]
    }
    set lead [lindex [waveform::crossings [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}] 1.082 fall] 0]
    set trail [lindex [waveform::crossings [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}] 1.085 rise] 0]
    return [lmap row $rows {
        set time [lindex $row 0]
        lreplace $row 2 2 [expr {$time > $lead + 10e-9 && $time < $trail + 40e-9 ? 1.8 : 0.0}]
    }]
}

# inp from 1.094 V down to 1.074 V over 10 us and back, vth at 1.084 V; disc rises as inp
# passes 1.082 V and falls as it passes 1.085 V
proc ramp_rows {{extra 0}} {
    set rows {}
    set disc 0.0
    for {set i 0} {$i <= 2000} {incr i} {
        set time [expr {$i * 10e-9}]
        set inp [pwl {0 1.094 10e-6 1.074 20e-6 1.094} $time]
        if {$inp < 1.082} {
            set disc 1.8
        } elseif {$inp > 1.085} {
            set disc 0.0
        }
        if {$extra && $time > 1e-6 && $time < 1.1e-6} {
            set value 1.8
        } else {
            set value $disc
        }
        lappend rows [list $time $inp 1.084 $value]
    }
    return $rows
}

test peak-known "the hit falls 200 mV from 1.1 V" -body {
    set table [waveform::read [write_table [makeFile {} hit.dat] {time out disc vth} [hit_rows]]]
    lmap value [model::peak $table 1e-6] {format %.4f $value}
} -result {1.1000 0.2000}

test peak-no-fall "a record that never falls has no peak" -body {
    set rows [lmap time {0 1e-6 2e-6 3e-6} {list $time 1.1 0 1.084}]
    model::peak [waveform::read [write_table [makeFile {} flat.dat] {time out disc vth} $rows]] 1e-6
} -returnCodes error -match glob -result {*does not fall*}

test rise-time-known "10 to 90% of a 100 ns linear fall takes 80 ns" -body {
    set table [waveform::read [write_table [makeFile {} hit.dat] {time out disc vth} [hit_rows]]]
    format %.1f [expr {[model::rise_time $table 1e-6] * 1e9}]
} -result 80.0

test trips-known "the ramp trips 2 mV below and 1 mV above vth, in that order" -body {
    set table [waveform::read [write_table [makeFile {} ramp.dat] {time inp vth disc} [ramp_rows]]]
    lmap value [model::trips $table 0.9] {format %.1f [expr {$value * 1e3}]}
} -result {-2.0 1.0}

test trips-extra-edge "a glitch on the ramp gives two rising edges and fails" -body {
    model::trips [waveform::read [write_table [makeFile {} ramp.dat] {time inp vth disc} [ramp_rows 1]]] 0.9
} -returnCodes error -match glob -result {*not one each*}

test pulse-known "the disc pulse of the hit runs from 1.019 us to 2.99 us" -body {
    set table [waveform::read [write_table [makeFile {} hit.dat] {time out disc vth} [hit_rows]]]
    set pulse [model::pulse $table 1e-6 0.9]
    expr {abs([dict get $pulse rise] - 1.019e-6) < 1.5e-9 && abs([dict get $pulse fall] - 2.99e-6) < 1.5e-9}
} -result 1

test pulse-missing "a hit with no disc pulse fails" -body {
    set rows [lmap row [hit_rows] {lreplace $row 2 2 0.0}]
    model::pulse [waveform::read [write_table [makeFile {} quiet.dat] {time out disc vth} $rows]] 1e-6 0.9
} -returnCodes error -match glob -result {*no disc pulse*}

test edge-delays-known "disc rises 10 ns and falls 40 ns after out passes the trip points" -body {
    set table [waveform::read [write_table [makeFile {} hit.dat] {time out disc vth} [hit_rows]]]
    lassign [model::edge_delays $table 1e-6 0.9 -0.002 0.001] leading trailing
    expr {abs($leading - 10e-9) < 1e-9 && abs($trailing - 40e-9) < 1e-9}
} -result 1

test edge-delays-wrong-trips "trip points outside the swing fail" -body {
    set table [waveform::read [write_table [makeFile {} hit.dat] {time out disc vth} [hit_rows]]]
    model::edge_delays $table 1e-6 0.9 -0.002 0.05
} -returnCodes error -match glob -result {*both trip points*}

# out 4 mV down 100 ns after a leakage step at 1 us, then back with a time constant of tau
proc step_rows {tau} {
    set rows {}
    for {set i 0} {$i <= 2000} {incr i} {
        set time [expr {$i * 10e-9}]
        if {$time < 1e-6} {
            set out 1.1
        } elseif {$time < 1.1e-6} {
            set out [expr {1.1 - 0.004 * ($time - 1e-6) / 0.1e-6}]
        } else {
            set out [expr {1.1 - 0.004 * exp(-($time - 1.1e-6) / $tau)}]
        }
        lappend rows [list $time $out]
    }
    return $rows
}

test loop-half-known "a return with a time constant of 2 us is half way back 1.39 us after the
    deepest point, and one of 4 us after twice that" -body {
    set fast [waveform::read [write_table [makeFile {} fast.dat] {time out} [step_rows 2e-6]]]
    set slow [waveform::read [write_table [makeFile {} slow.dat] {time out} [step_rows 4e-6]]]
    list [format %.2f [expr {[model::loop_half_time $fast 1e-6] * 1e6}]] \
        [format %.2f [expr {[model::loop_half_time $slow 1e-6] * 1e6}]]
} -result {1.39 2.77}

test loop-half-flat "out that does not move after the step fails" -body {
    set rows [lmap row [step_rows 2e-6] {list [lindex $row 0] 1.1}]
    model::loop_half_time [waveform::read [write_table [makeFile {} flat.dat] {time out} $rows]] 1e-6
} -returnCodes error -match glob -result {*too little to time*}

test loop-half-short "a record that ends before out is half way back fails" -body {
    set table [waveform::read [write_table [makeFile {} short.dat] {time out} [step_rows 40e-6]]]
    model::loop_half_time $table 1e-6
} -returnCodes error -match glob -result {*not half way back*}

test step-grows "a figure at half its target doubles a parameter that it follows" -body {
    model::step 2.0 4.0 2.0 1
} -result 4.0

test step-falls "a figure at half its target halves a parameter that it falls with" -body {
    model::step 2.0 4.0 2.0 -1
} -result 1.0

test step-limited "a figure at a tenth of its target moves its parameter by two at most" -body {
    list [model::step 2.0 10.0 1.0 1] [model::step 2.0 10.0 1.0 -1]
} -result {4.0 1.0}

test step-not-positive "a figure of zero can't be followed" -body {
    model::step 2.0 4.0 0.0 1
} -returnCodes error -match glob -result {*not positive*}

cleanupTests
