source [file join [file dirname [info script]] helpers.tcl]
source [file join $project scripts early_hits.tcl]

# disc as a table: low, high between rise and fall, low again, sampled every 10 ns
proc disc_table {rise fall {stop 12e-6}} {
    lassign [sample [list 0 0 [expr {$rise - 1e-9}] 0 $rise 1.8 [expr {$fall - 1e-9}] 1.8 $fall 0 $stop 0] 10e-9] times values
    dict create time $times disc $values
}

test cases-all "each first charge at each first delay" -body {
    early_hits::cases
} -result {{4000 5.5e-6} {4000 7e-6} {15000 5.5e-6} {15000 7e-6}}

test events-wake "enable rises 3.3 ns after a clock rise, and the readout takes 256 clocks" -body {
    set events [early_hits::events]
    list [lindex [dict get $events 2008.3] 1] [expr {[lindex [dict keys $events] end] - [lindex [dict keys $events] end-1]}]
} -result {1 2560}

test expected-arming "a first hit before arming is not counted, one after it is" -body {
    list [early_hits::expected_counts 5.5e-6] [early_hits::expected_counts 7e-6]
} -result {1 2}

test count-errors "an extra and a missing count are one error each" -body {
    set extra [lreplace [lrepeat 16 0] 15 15 3]
    set missing [lreplace [lrepeat 16 0] 15 15 1]
    list [early_hits::count_errors $extra 2] [early_hits::count_errors $missing 2] \
        [early_hits::count_errors [lreplace [lreplace [lrepeat 16 0] 0 0 1] 15 15 1] 2]
} -result {1 1 0}

test count-garbled "a readout of other than 16 bins fails" -body {
    early_hits::count_errors [lrepeat 15 0] 1
} -returnCodes error -match glob -result {*15 bins*}

test tot-known "a pulse from 10.05 to 10.85 us is 0.8 us long" -body {
    format %.3f [expr {[early_hits::measured_tot [disc_table 10.05e-6 10.85e-6] 10e-6 0.9] * 1e6}]
} -result 0.800

test tot-high "disc already high at the hit spoils it" -body {
    early_hits::measured_tot [disc_table 9.9e-6 10.7e-6] 10e-6 0.9
} -result {}

test tot-none "no pulse after the hit spoils it" -body {
    early_hits::measured_tot [disc_table 5e-6 5.8e-6] 10e-6 0.9
} -result {}

test tot-garbled "a table without disc fails" -body {
    early_hits::measured_tot [dict create time {0 1e-5 2e-5} out {0 0 0}] 10e-6 0.9
} -returnCodes error -match glob -result {*disc*}

test worst-order "the larger error wins in either order, a spoilt hit counts 100%" -body {
    list [format %.2f [early_hits::worst_error_pct {0.76e-6 0.9e-6} 0.8e-6]] \
        [format %.2f [early_hits::worst_error_pct {0.9e-6 0.76e-6} 0.8e-6]] \
        [format %.2f [early_hits::worst_error_pct {0.79e-6 {}} 0.8e-6]]
} -result {12.50 12.50 100.00}

test worst-missing "no ToT or no settled ToT fails" -body {
    list [catch {early_hits::worst_error_pct {} 0.8e-6}] [catch {early_hits::worst_error_pct {0.8e-6} {}}]
} -result {1 1}

test opening-spanned "with the hold armed 0.66 us before the opening, both hits lie between" -body {
    lmap delay [early_hits::opening_delays 4.16e-6 3.5e-6] {format %.2f [expr {$delay * 1e6}]}
} -result {3.56 4.01}

test opening-clipped "no hit comes before the hold is armed" -body {
    lmap delay [early_hits::opening_delays 4.45e-6 4.0e-6] {format %.2f [expr {$delay * 1e6}]}
} -result {4.05 4.30}

test opening-late-arming "with the hold armed after the opening, the hits follow the arming" -body {
    lmap delay [early_hits::opening_delays 3.95e-6 5.3e-6] {format %.2f [expr {$delay * 1e6}]}
} -result {5.35 5.80}

test opening-garbled "a missing or negative time fails" -body {
    list [catch {early_hits::opening_delays {} 3.5e-6}] [catch {early_hits::opening_delays 4.16e-6 -1e-6}]
} -result {1 1}

test opening-cases "each charge at each aimed delay" -body {
    early_hits::opening_cases {3.5e-6 4e-6}
} -result {{15000 3.5e-6} {15000 4e-6} {25000 3.5e-6} {25000 4e-6}}

test release-cases "each charge at each delay of the corner" -body {
    list [early_hits::release_cases tt tt] [llength [early_hits::release_cases ff ff]]
} -result {{{15000 2.5e-6} {15000 3.3e-6} {15000 3.5e-6} {15000 4.0e-6} {25000 2.5e-6} {25000 3.3e-6} {25000 3.5e-6} {25000 4.0e-6}} 6}

test release-corner-first "a crossing with delays of its own takes them before its process's" -body {
    list [early_hits::release_cases ss_hot ss] [llength [early_hits::release_cases ss_fast_passives ss]]
} -result {{{15000 2.5e-6} {25000 2.5e-6}} 6}

test release-latest-at-ff "the last first hit comes latest at ff and earliest at ss" -body {
    lmap process {ss tt ff} {lindex [early_hits::release_cases $process $process] end 1}
} -result {3.0e-6 4.0e-6 4.5e-6}

test release-unknown "a corner and process without delays fails" -body {
    early_hits::release_cases nocorner fs
} -returnCodes error -match glob -result {*'nocorner'*'fs'*}

test first-fall-known "a fall from 1.8 to 0 V between 4 and 4.1 us passes 0.9 V at 4.05 us" -body {
    set table [dict create time {0 4e-6 4.1e-6 6e-6} bypass {1.8 1.8 0 0}]
    format %.3f [expr {[early_hits::first_fall $table bypass 0.9 2e-6] * 1e6}]
} -result 4.050

test first-fall-after "a fall before start is passed over, and a rise is no fall" -body {
    set table [dict create time {0 1e-6 2e-6 3e-6 4e-6 5e-6} bypass {1.8 0 0 1.8 1.8 0}]
    format %.2f [expr {[early_hits::first_fall $table bypass 0.9 1.5e-6] * 1e6}]
} -result 4.50

test first-fall-none "a column that never falls, or is missing, fails" -body {
    set table [dict create time {0 1e-6 2e-6} bypass {0 0.9 1.8}]
    list [catch {early_hits::first_fall $table bypass 0.9 0}] [catch {early_hits::first_fall $table arm_n 0.9 0}]
} -result {1 1}

cleanupTests
