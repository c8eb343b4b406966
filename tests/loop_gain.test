source [file join [file dirname [info script]] helpers.tcl]
source [file join $project scripts loop_gain.tcl]

# run the loop-gain lines on a small circuit broken between x (driver) and y (receiver)
proc loop_run {circuit start stop} {
    set directory [makeDirectory loop]
    set deck [open [file join $directory loop.sp] w]
    puts $deck "loop gain test\n.param vz_ac=1 iz_ac=0\n$circuit
vz y x dc 0 ac {vz_ac}
iz 0 x dc 0 ac {iz_ac}
.control
[loop_gain::control x y vz $start $stop]
.endc
.end"
    close $deck
    set log [exec ngspice -b [file join $directory loop.sp] 2>@1]
    return [loop_gain::figures $log]
}

test one-pole "an inverting gain of 100 with poles at 1 kHz and 1 MHz and a divider of 0.5:
    about 47.6 at low frequency, crossover near 47 kHz, margin near 88.6 deg" -body {
    set figures [loop_run "e1 a 0 0 y 100
r1 a b 1k
c1 b 0 159.15n
e2 c 0 b 0 1
r2 c out 1k
c2 out 0 159.15p
rf1 out x 10k
rf2 x 0 10k
cy y 0 1p" 10 1e9]
    list [format %.3g [dict get $figures loop_gain_start]] \
         [expr {abs([dict get $figures crossover_hz] / 47.6e3 - 1) < 0.02}] \
         [expr {abs([dict get $figures phase_margin_deg] - 88.6) < 0.5}]
} -result {47.6 1 1}

test low-impedance-receiver "a transconductor into 10k read through a 1k receiver gives 9.09,
    which a wrong sign of the current injection turns into -10.9" -body {
    set figures [loop_run "ry y 0 1k\ng1 x 0 y 0 10m\nrx x 0 10k\ncx x 0 1n" 10 1e9]
    format %.3g [dict get $figures loop_gain_start]
} -result 9.09

test margin-wrap "the margin does not depend on which turn the phase starts on" -body {
    list [loop_gain::margin -108 0.5] [loop_gain::margin 252 359.5] [loop_gain::margin -468 -360]
} -result {72.0 72.0 72.0}

test margin-lead "a phase that right-half-plane poles turned up past the start is taken one turn
    back, while a lag of 200 deg or of more than a turn still gives a negative margin" -body {
    list [format %.1f [loop_gain::margin 253.5 0.09]] [format %.1f [loop_gain::margin 160 0]] \
        [format %.1f [loop_gain::margin -200 0]] [format %.1f [loop_gain::margin -400 0]]
} -result {73.5 -20.0 -20.0 -220.0}

test figures-missing "a log without the crossover fails" -body {
    loop_gain::figures "phase_at_crossover = -100\nphase_at_start = 0\nloop_gain_start = 10"
} -returnCodes error -match glob -result {*crossover_hz*}

cleanupTests
