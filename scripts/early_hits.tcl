source [file join [file dirname [info script]] bins.tcl]

namespace eval early_hits {
    # a first hit of each charge at each delay after enable, then the measured hit
    variable first_charges {4000 15000}
    variable first_delays {5.5e-6 7e-6}
    variable measured_charge 15000
    variable measured_delay 10e-6

    # first hits whose hold spans the opening of the bias bypasses, and how they are aimed
    variable opening_charges {15000 25000}
    variable opening_early 0.6e-6
    variable opening_late 0.15e-6
    variable armed_margin 0.05e-6
    variable armed_late 0.5e-6

    # first hits between the park release and the arming of the hold, by corner and else by
    # process, since the hold is armed latest at ff
    variable release_charges {15000 25000}
    variable release_delays {
        tt {2.5e-6 3.3e-6 3.5e-6 4.0e-6} ss {2.3e-6 2.5e-6 3.0e-6} ff {3.0e-6 4.0e-6 4.5e-6}
        ss_hot {2.5e-6} ff_cold {4.0e-6} ff_low_supply {4.0e-6}
    }

    # host timing in ns. The clock rises at 5 ns + k 10 ns, and enable rises 3.3 ns after one of
    # those edges, so that the synchroniser samples it 6.7 ns later.
    variable reset_ns 30
    variable enable_ns 2008.3
    variable sleep_ns 15010
    variable read_ns 15110
    variable stop_ns 17800
}

# the first hit of each case, as {charge delay}: each charge at each delay
proc early_hits::pairs {charges delays} {
    set result {}
    foreach charge $charges {
        foreach delay $delays {
            lappend result [list $charge $delay]
        }
    }
    return $result
}

proc early_hits::cases {} {
    variable first_charges
    variable first_delays
    pairs $first_charges $first_delays
}

# first delays whose hold spans the bypass opening: one hit well before the opening and one just
# before it, neither before the hold is armed. Where the hold is armed only after the opening, no
# hold can span it, and the hits come at the arming and half a microsecond later.
proc early_hits::opening_delays {opening armed} {
    variable opening_early; variable opening_late; variable armed_margin; variable armed_late
    foreach value [list $opening $armed] {
        if {![string is double -strict $value] || $value <= 0} {
            error "'$value' is not a time after enable"
        }
    }
    set first_held [expr {$armed + $armed_margin}]
    set late [expr {$opening - $opening_late}]
    if {$late <= $first_held} {
        return [list $first_held [expr {$armed + $armed_late}]]
    }
    return [list [expr {max($first_held, $opening - $opening_early)}] $late]
}

proc early_hits::opening_cases {delays} {
    variable opening_charges
    pairs $opening_charges $delays
}

proc early_hits::release_cases {corner process} {
    variable release_charges
    variable release_delays
    foreach key [list $corner $process] {
        if {[dict exists $release_delays $key]} {
            return [pairs $release_charges [dict get $release_delays $key]]
        }
    }
    error "no first delays for the corner '$corner' or the process '$process'"
}

# time of the first fall of a column through level after start
proc early_hits::first_fall {table name level start} {
    if {![dict exists $table $name]} {
        error "the record has no $name"
    }
    foreach fall [waveform::crossings [dict get $table time] [dict get $table $name] $level fall] {
        if {$fall > $start} {
            return $fall
        }
    }
    error "$name never falls through $level after $start s"
}

# host events: reset, wake, sleep, then a readout of the 256 bin bits. The configuration stays
# cleared, so every threshold is 0 and each finished ToT lands in bin 15.
proc early_hits::events {} {
    variable reset_ns; variable enable_ns; variable sleep_ns; variable read_ns
    return [dict create 0 {0 0 0 0 0} $reset_ns {1 0 0 0 0} $enable_ns {1 1 0 0 0} \
        $sleep_ns {1 0 0 0 0} $read_ns {1 0 0 0 1} [expr {$read_ns + 2560}] {1 0 0 0 0}]
}

# hits that the logic must count: those after arming
proc early_hits::expected_counts {first_delay} {
    expr {($first_delay > $tot::arming_delay) + 1}
}

# one error for each missing or extra count
proc early_hits::count_errors {bins expected} {
    if {[llength $bins] != 16} {
        error "[llength $bins] bins in place of 16"
    }
    expr {abs([tcl::mathop::+ {*}$bins] - $expected)}
}

# ToT of the hit at hit_time, or {} when disc is already high at the hit or gives no pulse
proc early_hits::measured_tot {table hit_time level} {
    set times [dict get $table time]
    set disc [dict get $table disc]
    if {[waveform::at $times $disc $hit_time] > $level} {
        return {}
    }
    set pulse [tot::measure $table $hit_time $level $hit_time]
    if {$pulse eq ""} {
        return {}
    }
    return [dict get $pulse tot]
}

# the largest of the errors of each ToT against settled, in percent; a spoilt hit counts 100%
proc early_hits::worst_error_pct {tots settled} {
    if {[llength $tots] == 0} {
        error "no ToT to judge"
    }
    set worst 0.0
    foreach value $tots {
        set worst [expr {max($worst, [tot::error_pct $value $settled])}]
    }
    return $worst
}
