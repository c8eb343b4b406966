namespace eval channel {
    # six hits in charge order, 20 us apart after the wake-up
    variable charges {5000 8000 11000 15000 19000 24000}

    # ToT of those charges in 10 ns clocks on the typical curve: the tot bench at tt with the
    # extracted core, 0 nA, interpolated between its 0.75 ke- steps
    variable typical_counts {57 73 87 106 125 148}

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
    write_events $path $events
}

# the host in a deck: a digital clock rising at 5 ns + k 10 ns, and the stimulus file
proc channel::host_deck {stimulus} {
    return "vclock_control clock_control 0 0
aclock clock_control clk clock_source
.model clock_source d_osc(cntl_array=\[-1 1\] freq_array=\[100e6 100e6\] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p)
ahost \[rst_n enable cfg_shift cfg_din rd_shift\] host
.model host d_source(input_file=\"$stimulus\")"
}

# d_source file from a dict of time in ns -> levels of rst_n enable cfg_shift cfg_din rd_shift
proc channel::write_events {path events} {
    set channel [open $path w]
    puts $channel "* time rst_n enable cfg_shift cfg_din rd_shift"
    foreach time [lsort -real [dict keys $events]] {
        puts $channel "${time}n [join [lmap value [dict get $events $time] {string cat $value s}] { }]"
    }
    close $channel
}

# sensor hits: 10 ns current pulses of the planned charges
proc channel::write_hits {path} {
    variable charges; variable first_hit_ns; variable hit_spacing_ns
    set times {}
    set time $first_hit_ns
    foreach charge $charges {
        lappend times [expr {$time * 1e-9}]
        incr time $hit_spacing_ns
    }
    set channel [open $path w]
    puts $channel [hit_source ichannel_hits $times $charges]
    close $channel
}

# a current source into in with a 10 ns pulse of each charge (electrons) at each time (s)
proc channel::hit_source {name times charges} {
    if {[llength $times] != [llength $charges]} {
        error "each hit needs a time and a charge"
    }
    set points {0 0}
    foreach time $times charge $charges {
        set current [format %.8g [expr {$charge * 1.602177e-19 / 10e-9}]]
        set start [format %.6f [expr {$time * 1e9}]]
        lappend points ${start}n 0 [format %.6fn [expr {$start + 0.1}]] $current \
            [format %.6fn [expr {$start + 10}]] $current [format %.6fn [expr {$start + 10.1}]] 0
    }
    return "$name 0 in pwl([join $points { }])"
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
