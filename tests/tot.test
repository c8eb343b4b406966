source [file join [file dirname [info script]] helpers.tcl]
source [file join $project scripts tot.tcl]

# a hit at 1 us: out falls to 0.9 V in 50 ns and returns linearly at 0.1 mV/ns,
# vth sits at 1.084 V and disc follows out against vth after 10 ns
proc hit_table {path {early 0} {silent 0}} {
    set rows {}
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$i * 1e-9}]
        if {$time < 1e-6} {
            set out 1.1
        } elseif {$time < 1.05e-6} {
            set out [expr {1.1 - 0.2 * ($time - 1e-6) / 50e-9}]
        } else {
            set out [expr {min(1.1, 0.9 + 1e5 * ($time - 1.05e-6))}]
        }
        set disc [expr {$out < 1.084 && !$silent ? 1.8 : 0.0}]
        if {$early && $time > 0.2e-6 && $time < 0.3e-6} {
            set disc 1.8
        }
        lappend rows [list $time $out $disc 1.084]
    }
    write_table $path {time out disc vth} $rows
}

test fit-line "the fit of y = 2x + 1 gives slope 2 and intercept 1" -body {
    lmap value [tot::fit {1 2 3 4} {3 5 7 9}] {format %.6g $value}
} -result {2 1}

test inl-one-point "one point 0.3 above a line of slope 2 lies 0.21 from the fitted line" -body {
    format %.4f [tot::inl_pct {0 1 2 3} {0 2 4.3 6} 6]
} -result 3.5000

test inl-needs-points "a single point is no line" -body {
    tot::inl_pct {1} {2} 1
} -returnCodes error -match glob -result {*at least two*}

test measure-hit "ToT runs from 1.004 us to 2.89 us" -setup {
    set table [waveform::read [hit_table [makeFile {} hit.dat]]]
} -body {
    format %.3g [dict get [tot::measure $table 1e-6 0.9] tot]
} -result 1.89e-06

test measure-early "disc high before the hit fails" -setup {
    set table [waveform::read [hit_table [makeFile {} early.dat] 1]]
} -body {
    tot::measure $table 1e-6 0.9
} -returnCodes error -match glob -result {*before the hit*}

test measure-no-pulse "no pulse after the hit reads as missing" -setup {
    set table [waveform::read [hit_table [makeFile {} silent.dat] 0 1]]
} -body {
    tot::measure $table 1e-6 0.9
} -result {}

test delay-sign "disc that rises 5 ns after out crosses vth gives +5 ns" -setup {
    set table [waveform::read [hit_table [makeFile {} hit.dat]]]
} -body {
    set crossing [expr {1e-6 + 0.016 / 0.2 * 50e-9}]
    format %.3g [tot::delay $table 1e-6 [expr {$crossing + 5e-9}]]
} -result 5e-09

test trailing-slope "the trailing edge rises at 0.1 mV/ns" -setup {
    set table [waveform::read [hit_table [makeFile {} hit.dat]]]
} -body {
    format %.4g [tot::trailing_slope $table 1e-6]
} -result 1e+05

test worst-order "the worse of two figures, either order" -body {
    list [tot::worst 1.5 2.5] [tot::worst 2.5 1.5]
} -result {2.5 2.5}

test worst-missing "a missing figure is no worst" -body {
    tot::worst 1.5 {}
} -returnCodes error -match glob -result {*missing*}

test manifest-garbled "a manifest row without its file fails" -body {
    tot::read_manifest [file join $cases garbled_manifest.txt]
} -returnCodes error -match glob -result {*three numbers and a file*}

test manifest-missing "a missing manifest fails" -body {
    tot::read_manifest [file join $cases no_manifest.txt]
} -returnCodes error -match glob -result {*missing*}


test ready-first "ready at the first of the hits that stay within 5%" -body {
    tot::ready {2.5 3.0 3.5 4.0} {1.20 1.08 1.04 1.01} 1.0 0.05
} -result 3.5

test ready-late-miss "a later miss moves ready past it" -body {
    tot::ready {2.5 3.0 3.5 4.0} {1.01 1.02 1.10 1.01} 1.0 0.05
} -result 4.0

test ready-short "a ToT 5% short counts like one 5% long" -body {
    tot::ready {2.5 3.0} {0.90 0.96} 1.0 0.05
} -result 3.0

test ready-missing "a missing ToT never qualifies" -body {
    tot::ready {2.5 3.0 3.5} {1.0 {} 1.0} 1.0 0.05
} -result 3.5

test ready-none "no qualifying hit gives an empty result" -body {
    tot::ready {2.5 3.0} {1.5 {}} 1.0 0.05
} -result {}

test ready-no-settled "a missing settled ToT fails" -body {
    tot::ready {2.5} {1.0} {} 0.05
} -returnCodes error -match glob -result {*settled*}


test measure-quiet-window "disc high before the quiet window is allowed" -setup {
    set table [waveform::read [hit_table [makeFile {} early.dat] 1]]
} -body {
    format %.3g [dict get [tot::measure $table 1e-6 0.9 0.5e-6] tot]
} -result 1.89e-06


test measure-late-pulse "a pulse that rises long after the hit belongs to another hit" -setup {
    set table [waveform::read [hit_table [makeFile {} hit.dat]]]
} -body {
    tot::measure $table 0 0.9
} -result {}

cleanupTests
