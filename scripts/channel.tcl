namespace eval channel {
    # six hits in charge order, 20 us apart after the wake-up
    variable charges {5000 8000 11000 15000 19000 24000}

    # ToT of those charges in 10 ns clocks on the typical curve: the tot bench at tt with the
    # extracted core, 0 nA, interpolated between its 3 ke- steps
    variable typical_counts {45 55 65 78 91 108}

    variable period_ns 10
    variable reset_ns 30
    variable config_ns 40
    variable enable_ns 2500
    variable first_hit_ns 22500
    variable hit_spacing_ns 20000
    variable sleep_ns 125000
    variable read_ns 125040
    variable stop_ns 127700
}

# thresholds mid-way between neighbouring typical counts, the first below the smallest hit
# and the rest well above the largest
proc channel::thresholds {counts} {
    set result [list [expr {max(1, [lindex $counts 0] / 2)}]]
    foreach previous [lrange $counts 0 end-1] next [lrange $counts 1 end] {
        lappend result [expr {($previous + $next + 1) / 2}]
    }
    set top [lindex $counts end]
    while {[llength $result] < 16} {
        lappend result [expr {$top + 100 + 50 * ([llength $result] - [llength $counts])}]
    }
    foreach value $result {
        if {$value > 1023} {
            error "threshold $value does not fit 10 bits"
        }
    }
    return $result
}

# configuration bits in shift order: T_0 to T_15 msb first, trim field, krum
proc channel::config_stream {thresholds trim_field krum_field} {
    set stream {}
    foreach value $thresholds {
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            lappend stream [expr {($value >> $bit) & 1}]
        }
    }
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lappend stream [expr {($trim_field >> $bit) & 1}]
    }
    for {set bit 1} {$bit >= 0} {incr bit -1} {
        lappend stream [expr {($krum_field >> $bit) & 1}]
    }
    return $stream
}

# d_source vectors for rst_n enable cfg_shift cfg_din rd_shift, changing on falling clock edges
proc channel::write_stimulus {path} {
    variable typical_counts
    variable reset_ns; variable config_ns; variable enable_ns; variable sleep_ns
    variable read_ns; variable period_ns
    set stream [config_stream [thresholds $typical_counts] 0 0]

    set events [dict create 0 {0 0 0 0 0} $reset_ns {1 0 0 0 0}]
    set time $config_ns
    foreach bit $stream {
        dict set events $time [list 1 0 1 $bit 0]
        incr time $period_ns
    }
    dict set events $time {1 0 0 0 0}
    dict set events $enable_ns {1 1 0 0 0}
    dict set events $sleep_ns {1 0 0 0 0}
    dict set events $read_ns {1 0 0 0 1}
    dict set events [expr {$read_ns + 256 * $period_ns}] {1 0 0 0 0}

    set channel [open $path w]
    puts $channel "* time rst_n enable cfg_shift cfg_din rd_shift"
    foreach time [lsort -integer [dict keys $events]] {
        puts $channel "${time}n [join [lmap value [dict get $events $time] {string cat $value s}] { }]"
    }
    close $channel
}

# sensor hits: 10 ns current pulses of the planned charges
proc channel::write_hits {path} {
    variable charges; variable first_hit_ns; variable hit_spacing_ns
    set points {0 0}
    set time $first_hit_ns
    foreach charge $charges {
        set current [format %.6g [expr {$charge * 1.602177e-19 / 10e-9}]]
        lappend points "${time}n" 0 "[expr {$time + 0.1}]n" $current \
            "[expr {$time + 10}]n" $current "[expr {$time + 10.1}]n" 0
        incr time $hit_spacing_ns
    }
    set channel [open $path w]
    puts $channel "ichannel_hits 0 in pwl([join $points { }])"
    close $channel
}

# bin counts from rd_dout sampled 1 ns before each shifting clock edge, bin 0 first, msb first
proc channel::decode {times values level} {
    variable read_ns; variable period_ns
    set bins {}
    for {set bin 0} {$bin < 16} {incr bin} {
        set count 0
        for {set bit 0} {$bit < 16} {incr bit} {
            set when [expr {($read_ns + (16 * $bin + $bit) * $period_ns + 4) * 1e-9}]
            set count [expr {2 * $count + ([waveform::at $times $values $when] > $level)}]
        }
        lappend bins $count
    }
    return $bins
}

# hits away from their expected bin: one per missing hit and one per extra count
proc channel::bin_errors {bins expected} {
    set errors 0
    foreach count $bins wanted $expected {
        incr errors [expr {abs($count - $wanted)}]
    }
    return $errors
}

# count, order and extra-count errors against the hits' own ToTs (in clocks): each hit must
# find a count in its bin, where a ToT within one clock of a threshold may fall on either side
proc channel::job_errors {bins counts thresholds overflow} {
    set errors [expr {abs([tcl::mathop::+ {*}$bins] - [llength $counts]) + ($overflow ? 1 : 0)}]
    foreach previous [lrange $counts 0 end-1] next [lrange $counts 1 end] {
        if {$next <= $previous} {
            incr errors
        }
    }
    set read {}
    for {set bin 0} {$bin < 16} {incr bin} {
        for {set k 0} {$k < [lindex $bins $bin]} {incr k} {
            lappend read $bin
        }
    }
    foreach count $counts {
        set low [bin_of [expr {$count - 1}] $thresholds]
        set high [bin_of [expr {$count + 1}] $thresholds]
        set found -1
        for {set position 0} {$position < [llength $read]} {incr position} {
            set bin [lindex $read $position]
            if {$bin >= $low && $bin <= $high} {
                set found $position
                break
            }
        }
        if {$found < 0} {
            incr errors
        } else {
            set read [lreplace $read $found $found]
        }
    }
    return $errors
}

# the bin that a count lands in, or -1 below T_0
proc channel::bin_of {count thresholds} {
    set result -1
    set index 0
    foreach value $thresholds {
        if {$count >= $value} {
            set result $index
        }
        incr index
    }
    return $result
}
