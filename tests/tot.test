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

# ToT for each delay of a grid, with a count of the runs that it stands for
proc grid_tots {table delay} {
    incr ::runs
    dict get $table $delay
}

proc grid {count} {
    set delays {}
    for {set step 0} {$step < $count} {incr step} {
        lappend delays [expr {2.5 + 0.5 * $step}]
    }
    return $delays
}

# ToT settling as 1 + 0.4 exp(-(delay - 2.5)/1.5) on the 20-point grid: within 5% from 6.0
proc settling_table {} {
    set table {}
    foreach delay [grid 20] {
        dict set table $delay [expr {1.0 + 0.4 * exp(-($delay - 2.5) / 1.5)}]
    }
    return $table
}

test search-ready "the search finds 6.0 on a settling curve in at most 7 runs" -setup {
    set ::runs 0
} -body {
    set result [tot::search_ready [grid 20] [list grid_tots [settling_table]] 1.0 0.05]
    list [dict get $result ready] [expr {$::runs <= 7}]
} -result {6.0 1}

test search-agrees "the search agrees with the full scan" -body {
    set table [settling_table]
    set full [tot::ready [grid 20] [lmap delay [grid 20] {dict get $table $delay}] 1.0 0.05]
    expr {[dict get [tot::search_ready [grid 20] [list grid_tots $table] 1.0 0.05] ready] == $full}
} -result 1

test search-short "a ToT settling from below is found as well" -body {
    set table {}
    foreach delay [grid 20] {
        dict set table $delay [expr {1.0 - 0.4 * exp(-($delay - 2.5) / 1.5)}]
    }
    dict get [tot::search_ready [grid 20] [list grid_tots $table] 1.0 0.05] ready
} -result 6.0

test search-first "a grid that qualifies throughout gives its first point" -body {
    set table {}
    foreach delay [grid 20] {
        dict set table $delay 1.01
    }
    dict get [tot::search_ready [grid 20] [list grid_tots $table] 1.0 0.05] ready
} -result 2.5

test search-none "a last point that misses gives an empty result" -body {
    set table {}
    foreach delay [grid 20] {
        dict set table $delay 1.2
    }
    dict get [tot::search_ready [grid 20] [list grid_tots $table] 1.0 0.05] ready
} -result {}

test search-spoilt "a spoilt hit counts as a miss" -body {
    set table [settling_table]
    foreach delay {2.5 3.0 3.5 4.0 4.5 5.0 5.5 6.0} {
        dict set table $delay {}
    }
    dict get [tot::search_ready [grid 20] [list grid_tots $table] 1.0 0.05] ready
} -result 6.5

test search-not-monotonic "a miss just after the result fails" -body {
    set table [settling_table]
    dict set table 6.5 1.2
    tot::search_ready [grid 20] [list grid_tots $table] 1.0 0.05
} -returnCodes error -match glob -result {*not monotonic*}

test search-no-settled "a missing settled ToT fails" -body {
    tot::search_ready [grid 20] [list grid_tots [settling_table]] {} 0.05
} -returnCodes error -match glob -result {*settled*}

test wake-hit "a clean hit after wake-up gives its ToT" -setup {
    set table [waveform::read [hit_table [makeFile {} hit.dat]]]
} -body {
    format %.3g [tot::wake_hit $table 1e-6 0.9 0.1e-6]
} -result 1.89e-06

test wake-hit-armed "a disc pulse after arming spoils the hit" -setup {
    set table [waveform::read [hit_table [makeFile {} early.dat] 1]]
} -body {
    tot::wake_hit $table 1e-6 0.9 0.1e-6
} -result {}

test wake-hit-unarmed "a disc pulse before arming is ignored" -setup {
    set table [waveform::read [hit_table [makeFile {} early.dat] 1]]
} -body {
    format %.3g [tot::wake_hit $table 1e-6 0.9 0.5e-6]
} -result 1.89e-06

test wake-hit-before-arming "a hit before arming is not counted" -setup {
    set table [waveform::read [hit_table [makeFile {} late.dat] 0]]
} -body {
    tot::wake_hit $table 1e-6 0.9 1.2e-6
} -result {}

test error-pct-sign "a ToT 4% long and one 4% short both give 4%" -body {
    list [format %.3g [tot::error_pct 1.04 1.0]] [format %.3g [tot::error_pct 0.96 1.0]]
} -result {4 4}

test error-pct-double "a doubled ToT gives 100%" -body {
    format %.3g [tot::error_pct 2.0e-6 1.0e-6]
} -result 100

test error-pct-spoilt "a spoilt hit gives 100%" -body {
    tot::error_pct {} 1.0e-6
} -result 100.0

test error-pct-garbled "a garbled ToT fails" -body {
    tot::error_pct 1.0x 1.0e-6
} -returnCodes error -match glob -result {*no ToT*}

test error-pct-no-settled "a missing settled ToT fails" -body {
    tot::error_pct 1.0e-6 0
} -returnCodes error -match glob -result {*settled*}

test read-level "a printed level reads back" -body {
    tot::read_level "lk_settled 1.1384e+00\nlk_release 1.1371e+00\n" lk_release
} -result 1.1371e+00

test read-level-garbled "a level that is no number fails" -body {
    set channel [open [file join $cases garbled_levels.txt]]
    set text [read $channel]
    close $channel
    tot::read_level $text lk_release
} -returnCodes error -match glob -result {*no lk_release*}


test at-charge "15 ke- lies two thirds of the way from 13 ke- to 16 ke-, and 4.5 ke- half way from
    4 ke- to 5 ke-" -body {
    list [format %.4f [expr {1e6 * [tot::at_charge {10000 13000 16000} {0.7e-6 1.0e-6 1.3e-6} 15000]}]] \
        [format %.4f [expr {1e6 * [tot::at_charge {4000 5000} {0.3e-6 0.4e-6} 4500]}]]
} -result {1.2000 0.3500}

test at-charge-outside "a charge beyond the curve fails" -body {
    tot::at_charge {4000 25000} {0.3e-6 1.2e-6} 30000
} -returnCodes error -match glob -result {*outside*}

test at-charge-unsorted "charges that do not rise fail" -body {
    tot::at_charge {16000 13000} {1.3e-6 1.0e-6} 15000
} -returnCodes error -match glob -result {*must rise*}


# out 1.1 V with vth at 1.084 V, dipping to 1.07 V from 2.3 to 2.8 us after a release at 2 us
proc release_rows {dip_start dip_end} {
    set rows {}
    for {set i 0} {$i <= 1000} {incr i} {
        set time [expr {$i * 10e-9}]
        set out [expr {$time > $dip_start && $time < $dip_end ? 1.07 : 1.1}]
        lappend rows [list $time $out 0.0 1.084]
    }
    return $rows
}

test below-after-known "a dip below vth whose last sample lies 0.79 us after the release rises
    through vth 0.795 us after it, and one that ends 0.5 us earlier at 0.295 us" -body {
    set late [waveform::read [write_table [makeFile {} late.dat] {time out disc vth} [release_rows 2.3e-6 2.8e-6]]]
    set early [waveform::read [write_table [makeFile {} early.dat] {time out disc vth} [release_rows 2.1e-6 2.3e-6]]]
    list [format %.3f [expr {[tot::below_after $late 2e-6 9e-6] * 1e6}]] \
        [format %.3f [expr {[tot::below_after $early 2e-6 9e-6] * 1e6}]]
} -result {0.795 0.295}

test below-after-before-release "a dip that ends before the release gives 0" -body {
    set table [waveform::read [write_table [makeFile {} before.dat] {time out disc vth} [release_rows 1.0e-6 1.5e-6]]]
    tot::below_after $table 2e-6 9e-6
} -result 0.0

test below-after-short "a record that ends before the hit fails" -body {
    set table [waveform::read [write_table [makeFile {} short.dat] {time out disc vth} [release_rows 2.3e-6 2.8e-6]]]
    tot::below_after $table 2e-6 20e-6
} -returnCodes error -match glob -result {*does not hold*}

cleanupTests
