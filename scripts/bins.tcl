source [file join [file dirname [info script]] channel.tcl]
source [file join [file dirname [info script]] tot.tcl]

namespace eval bins {
    variable count_limit 1023
    variable bin_limit 65535

    # enable may not move within this many clocks of a disc edge, so that the two synchronisers
    # can't race
    variable enable_margin_clocks 10

    # a pulse must start this long after the logic is armed
    variable armed_margin 1e-6
}

# scalar signals of a value change dump, as a dict of name to a list of time and value pairs
# in seconds; a value other than 0 or 1 is kept as x
proc bins::read_vcd {path} {
    if {![file readable $path]} {
        error "value change dump $path is missing"
    }
    set channel [open $path r]
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel

    set scale {}
    set names [dict create]
    set events [dict create]
    set time {}
    set skip 0
    set count [llength $words]
    for {set index 0} {$index < $count} {incr index} {
        set word [lindex $words $index]
        if {$skip} {
            set skip [expr {$word ne {$end}}]
            continue
        }
        switch -glob -- $word {
            {$date} - {$version} - {$comment} - {$scope} - {$upscope} {
                set skip 1
            }
            {$timescale} {
                set text {}
                while {[incr index] < $count && [lindex $words $index] ne {$end}} {
                    append text [lindex $words $index]
                }
                set units {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
                if {![regexp {^(1|10|100)([munpf]?s)$} $text -> factor unit]} {
                    error "$path: timescale '$text' is not understood"
                }
                set scale [expr {$factor * [dict get $units $unit]}]
            }
            {$var} {
                lassign [lrange $words $index+1 $index+5] kind width id name last
                if {$width ne "1"} {
                    error "$path: $name is $width bits wide, and only single bits are read"
                }
                if {$last ne {$end}} {
                    error "$path: the declaration of $name does not end"
                }
                dict set names $id $name
                dict set events $name {}
                incr index 5
            }
            {$enddefinitions} {
                set time 0.0
            }
            {$dumpvars} - {$end} {
            }
            {#*} {
                set stamp [string range $word 1 end]
                if {![string is entier -strict $stamp]} {
                    error "$path: '$word' is no time"
                }
                if {$scale eq ""} {
                    error "$path: a time comes before the timescale"
                }
                set next [expr {$stamp * $scale}]
                if {$time ne "" && $next < $time} {
                    error "$path: time runs back at '$word'"
                }
                set time $next
            }
            default {
                set value [string index $word 0]
                set id [string range $word 1 end]
                if {$value ni {0 1 x X z Z} || ![dict exists $names $id]} {
                    error "$path: '$word' is no change of a declared signal"
                }
                if {$time eq ""} {
                    error "$path: a change comes before the definitions end"
                }
                if {$value ni {0 1}} {
                    set value x
                }
                dict lappend events [dict get $names $id] [list $time $value]
            }
        }
    }
    if {[dict size $names] == 0} {
        error "$path declares no signal"
    }
    return $events
}

# one signal's events, failing when the dump lacks it
proc bins::signal {events name} {
    if {![dict exists $events $name] || [llength [dict get $events $name]] == 0} {
        error "the dump holds no $name"
    }
    return [dict get $events $name]
}

# the value a signal held just before time
proc bins::before {events time} {
    set value {}
    foreach event $events {
        lassign $event when level
        if {$when >= $time} {
            break
        }
        set value $level
    }
    if {$value eq ""} {
        error "no value before [format %.6g $time] s"
    }
    return $value
}

# times at which a signal goes to 1 or to 0
proc bins::edges {events direction} {
    set wanted [expr {$direction eq "rise" ? 1 : 0}]
    set times {}
    set last {}
    foreach event $events {
        lassign $event when level
        if {$level == $wanted && $last ne $wanted} {
            if {$last ne "" || $wanted == 1} {
                lappend times $when
            }
        }
        set last $level
    }
    return $times
}

# high pulses as rise and fall pairs; an unknown level or a pulse that never ends fails
proc bins::pulses {events} {
    set result {}
    set rise {}
    foreach event $events {
        lassign $event when level
        if {$level eq "x"} {
            error "the signal is unknown at [format %.6g $when] s"
        }
        if {$level == 1 && $rise eq ""} {
            set rise $when
        } elseif {$level == 0 && $rise ne ""} {
            lappend result [list $rise $when]
            set rise {}
        }
    }
    if {$rise ne ""} {
        error "a pulse rising at [format %.6g $rise] s does not end"
    }
    return $result
}

# clock rises between rise and fall; either edge within guard of a clock rise can't be decided
proc bins::count {rise fall clock guard} {
    if {$fall <= $rise} {
        error "the pulse ends before it starts"
    }
    foreach edge [list $rise $fall] {
        set index [lsearch -sorted -real -bisect $clock $edge]
        foreach neighbour [list $index [expr {$index + 1}]] {
            if {$neighbour >= 0 && $neighbour < [llength $clock]
                    && abs([lindex $clock $neighbour] - $edge) < $guard} {
                error "a disc edge at [format %.4f [expr {$edge * 1e9}]] ns lies within\
                    [format %.3g [expr {$guard * 1e9}]] ns of a clock edge"
            }
        }
    }
    set first [lsearch -sorted -real -bisect $clock $rise]
    set last [lsearch -sorted -real -bisect $clock $fall]
    if {$last == [llength $clock] - 1} {
        error "the clock record ends before the pulse does"
    }
    return [expr {$last - $first}]
}

# closest approach of any pulse edge to a clock rise
proc bins::clearance {pulses clock} {
    set result {}
    foreach edge [concat {*}$pulses] {
        set index [lsearch -sorted -real -bisect $clock $edge]
        foreach neighbour [list $index [expr {$index + 1}]] {
            if {$neighbour >= 0 && $neighbour < [llength $clock]} {
                set distance [expr {abs([lindex $clock $neighbour] - $edge)}]
                if {$result eq "" || $distance < $result} {
                    set result $distance
                }
            }
        }
    }
    if {$result eq ""} {
        error "no pulse edge to measure"
    }
    return $result
}

# thresholds must be 16 ascending 10-bit counts
proc bins::check_thresholds {thresholds} {
    if {[llength $thresholds] != 16} {
        error "[llength $thresholds] thresholds in place of 16"
    }
    set previous -1
    foreach value $thresholds {
        if {![string is entier -strict $value] || $value < 0 || $value > 1023} {
            error "threshold '$value' is no 10-bit count"
        }
        if {$value <= $previous} {
            error "thresholds must ascend, and $value follows $previous"
        }
        set previous $value
    }
}

# each pulse's fate as the logic must see it: a dict of rise, fall, count, fate and bin, where
# the fate is binned, dropped (below T_0), cut (enable fell during it) or asleep
proc bins::expect {pulses clock enable thresholds guard} {
    variable count_limit; variable enable_margin_clocks; variable armed_margin
    check_thresholds $thresholds
    if {[llength $clock] < 2} {
        error "the clock record holds fewer than two rises"
    }
    set period [expr {[lindex $clock 1] - [lindex $clock 0]}]
    set margin [expr {$enable_margin_clocks * $period}]
    set wakes [edges $enable rise]
    set sleeps [edges $enable fall]

    set hits {}
    foreach pulse $pulses {
        lassign $pulse rise fall
        foreach edge [concat $wakes $sleeps] {
            if {abs($edge - $rise) < $margin || abs($edge - $fall) < $margin} {
                error "enable moves within $enable_margin_clocks clocks of the disc pulse at\
                    [format %.6g $rise] s"
            }
        }
        set hit [dict create rise $rise fall $fall count 0 bin -1]
        if {[before $enable $rise] != 1} {
            dict set hit fate asleep
            lappend hits $hit
            continue
        }
        set wake [lindex $wakes [lsearch -sorted -real -bisect $wakes $rise]]
        if {$rise < $wake + $::tot::arming_delay + $armed_margin} {
            error "the disc pulse at [format %.6g $rise] s starts before the logic is surely armed"
        }
        set cut {}
        foreach sleep $sleeps {
            if {$sleep > $rise && $sleep < $fall} {
                set cut $sleep
                break
            }
        }
        if {$cut ne ""} {
            dict set hit count [expr {min([count $rise $cut $clock $guard], $count_limit)}]
            dict set hit fate cut
            lappend hits $hit
            continue
        }
        set count [expr {min([count $rise $fall $clock $guard], $count_limit)}]
        set bin [channel::bin_of $count $thresholds]
        dict set hit count $count
        dict set hit bin $bin
        dict set hit fate [expr {$bin < 0 ? "dropped" : "binned"}]
        lappend hits $hit
    }
    return $hits
}

# bin counts that the hits must leave, each saturating at 16 bits
proc bins::expected_bins {hits} {
    variable bin_limit
    set bins [lrepeat 16 0]
    foreach hit $hits {
        if {[dict get $hit fate] eq "binned"} {
            set bin [dict get $hit bin]
            lset bins $bin [expr {min([lindex $bins $bin] + 1, $bin_limit)}]
        }
    }
    return $bins
}

# hits in each fate, and those that reached the count limit
proc bins::tally {hits} {
    variable count_limit
    set result [dict create fed [llength $hits] binned 0 dropped 0 cut 0 asleep 0 saturated 0]
    foreach hit $hits {
        dict incr result [dict get $hit fate]
        if {[dict get $hit count] >= $count_limit} {
            dict incr result saturated
        }
    }
    return $result
}

# clock rises at which the logic saw rd_shift high
proc bins::shift_edges {clock rd_shift} {
    set result {}
    foreach edge $clock {
        if {[before $rd_shift $edge] == 1} {
            lappend result $edge
        }
    }
    return $result
}

# 256 bits of rd_dout, each taken just before its shifting edge, as 16 counts, bin 0 first
# and msb first
proc bins::decode {rd_dout shifts} {
    if {[llength $shifts] != 256} {
        error "[llength $shifts] shifting clock edges in place of 256"
    }
    set bins {}
    set count 0
    set index 0
    foreach edge $shifts {
        set bit [before $rd_dout $edge]
        if {$bit eq "x"} {
            error "rd_dout is unknown at [format %.6g $edge] s"
        }
        set count [expr {2 * $count + $bit}]
        if {[incr index] % 16 == 0} {
            lappend bins $count
            set count 0
        }
    }
    return $bins
}

# bins whose read count differs from the expected one
proc bins::failures {read expected} {
    if {[llength $read] != 16 || [llength $expected] != 16} {
        error "both lists must hold 16 bins"
    }
    set result 0
    foreach count $read wanted $expected {
        if {![string is entier -strict $count] || ![string is entier -strict $wanted]} {
            error "a bin count is not a number"
        }
        incr result [expr {$count != $wanted}]
    }
    return $result
}

# overflow must be low before the first saturating hit, high before the first read shift when a
# hit saturated, and low again after that shift
proc bins::overflow_errors {overflow hits shifts} {
    variable count_limit
    set first {}
    foreach hit $hits {
        if {[dict get $hit count] >= $count_limit} {
            set first [dict get $hit rise]
            break
        }
    }
    set errors 0
    if {$first ne ""} {
        incr errors [expr {[before $overflow $first] ne "0"}]
    }
    if {[llength $shifts] < 2} {
        error "the readout has fewer than two shifts"
    }
    set wanted [expr {$first ne "" ? 1 : 0}]
    incr errors [expr {[before $overflow [lindex $shifts 0]] ne $wanted}]
    incr errors [expr {[before $overflow [lindex $shifts 1]] ne "0"}]
    return $errors
}
