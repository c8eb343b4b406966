source [file join [file dirname [info script]] waveform.tcl]

namespace eval tot {
    # the logic counts disc edges from 600 clocks after pd falls, and pd falls three clocks
    # after enable, behind the enable synchroniser
    variable arming_delay 6.03e-6
}

# least-squares line through the points, as {slope intercept}
proc tot::fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs at least two points and as many values as abscissas"
    }
    set sum_x 0.0; set sum_y 0.0; set sum_xx 0.0; set sum_xy 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set denominator [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$denominator == 0} {
        error "the abscissas are all equal"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $denominator}]
    set intercept [expr {($sum_y - $slope * $sum_x) / $count}]
    return [list $slope $intercept]
}

# largest distance from the fitted line, in percent of full_scale
proc tot::inl_pct {xs ys full_scale} {
    lassign [fit $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        set distance [expr {abs($y - ($slope * $x + $intercept))}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# one hit: disc must be low from quiet_from up to the hit, then rise within rise_window of it
proc tot::measure {table hit_time level {quiet_from {}} {rise_window 1e-6}} {
    set times [dict get $table time]
    set disc [dict get $table disc]
    if {$quiet_from eq ""} {
        set quiet_from [lindex $times 0]
    }
    foreach time $times value $disc {
        if {$time > $hit_time} {
            break
        }
        if {$value > $level && $time > $quiet_from} {
            error "disc is high at [format %.3g $time] s, before the hit at $hit_time s"
        }
    }
    set pulse [waveform::pulse_after $times $disc $level $hit_time]
    if {$pulse eq "" || [lindex $pulse 0] > $hit_time + $rise_window} {
        return {}
    }
    lassign $pulse rise fall
    return [dict create rise $rise fall $fall tot [expr {$fall - $rise}]]
}

# disc rise after out falls through vth
proc tot::delay {table hit_time rise} {
    set times [dict get $table time]
    set out [dict get $table out]
    set vth [waveform::at $times [dict get $table vth] $hit_time]
    foreach crossing [waveform::crossings $times $out $vth fall] {
        if {$crossing >= $hit_time && $crossing <= $rise} {
            return [expr {$rise - $crossing}]
        }
    }
    error "out does not fall through vth between the hit and the disc edge"
}

# slope of out where it rises back through vth after the hit
proc tot::trailing_slope {table hit_time} {
    set times [dict get $table time]
    set out [dict get $table out]
    set vth [waveform::at $times [dict get $table vth] $hit_time]
    foreach crossing [waveform::crossings $times $out $vth rise] {
        if {$crossing > $hit_time} {
            set step 20e-9
            set before [waveform::at $times $out [expr {$crossing - $step}]]
            set after [waveform::at $times $out [expr {$crossing + $step}]]
            return [expr {($after - $before) / (2 * $step)}]
        }
    }
    error "out does not rise back through vth after the hit"
}

# manifest rows: three numbers and a file
proc tot::read_manifest {path} {
    if {![file readable $path]} {
        error "manifest $path is missing"
    }
    set channel [open $path r]
    set rows {}
    set number 0
    foreach line [split [string trim [read $channel]] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            close $channel
            error "$path line $number: expected three numbers and a file"
        }
        foreach value [lrange $fields 0 2] {
            if {![string is double -strict $value]} {
                close $channel
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $fields
    }
    close $channel
    if {$rows eq ""} {
        error "manifest $path is empty"
    }
    return $rows
}

# the larger of two figures, failing when either is missing
proc tot::worst {first second} {
    foreach value [list $first $second] {
        if {![string is double -strict $value]} {
            error "a figure is missing"
        }
    }
    return [expr {max($first, $second)}]
}

# earliest hit time from which every later hit lies within tolerance of settled;
# a missing ToT never qualifies, and an empty result means none did
proc tot::ready {times tots settled tolerance} {
    if {![string is double -strict $settled] || $settled <= 0} {
        error "the settled ToT is missing"
    }
    set ready {}
    foreach time $times value $tots {
        if {[string is double -strict $value] && abs($value - $settled) <= $tolerance * $settled} {
            if {$ready eq ""} {
                set ready $time
            }
        } else {
            set ready {}
        }
    }
    return $ready
}

# earliest delay of an ascending grid from which every hit lies within tolerance of settled, by
# bisection over evaluate, which returns a delay's ToT or {} for a spoilt hit; returns ready and
# the tots it simulated
# The bisection is exact only if settling is monotonic, so the point after the result is
# simulated as well and a miss there fails the search.
proc tot::search_ready {delays evaluate settled tolerance} {
    if {![string is double -strict $settled] || $settled <= 0} {
        error "the settled ToT is missing"
    }
    if {[llength $delays] == 0} {
        error "the delay grid is empty"
    }
    set tots [dict create]
    set qualifies [list apply {{delays evaluate settled tolerance tots_name index} {
        upvar 1 $tots_name tots
        set delay [lindex $delays $index]
        if {![dict exists $tots $delay]} {
            dict set tots $delay [{*}$evaluate $delay]
        }
        set value [dict get $tots $delay]
        expr {[string is double -strict $value] && abs($value - $settled) <= $tolerance * $settled}
    }} $delays $evaluate $settled $tolerance tots]

    # the last point bounds the search
    set last [expr {[llength $delays] - 1}]
    if {![{*}$qualifies $last]} {
        return [dict create ready {} tots $tots]
    }

    set low -1
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$qualifies $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }

    # monotonic settling, checked where it costs one run
    if {$high < $last && ![{*}$qualifies [expr {$high + 1}]]} {
        error "settling is not monotonic: [lindex $delays $high] qualifies and\
            [lindex $delays [expr {$high + 1}]] does not"
    }
    return [dict create ready [lindex $delays $high] tots $tots]
}

# ToT of a hit after wake-up, or {} when the hit is spoilt: the logic counts a rising disc edge
# once it is armed, so a hit before arming is not counted, a rise between arming and the hit is an
# extra count, and disc high at the hit merges with it
proc tot::wake_hit {table hit_time level armed} {
    if {$hit_time <= $armed} {
        return {}
    }
    foreach rise [waveform::crossings [dict get $table time] [dict get $table disc] $level rise] {
        if {$rise > $armed && $rise < $hit_time} {
            return {}
        }
    }
    if {[catch {measure $table $hit_time $level [expr {$hit_time - 50e-9}]} pulse] || $pulse eq ""} {
        return {}
    }
    return [dict get $pulse tot]
}

# lk_settled or lk_release as printed by a start-up deck
proc tot::read_level {log name} {
    if {![regexp -line "^$name (\\S+)\$" $log -> value] || ![string is double -strict $value]
            || [string match -nocase *nan* $value]} {
        error "the log holds no $name"
    }
    return $value
}

# distance of a ToT from settled in percent; a spoilt hit ({}) counts as 100%
proc tot::error_pct {value settled} {
    if {![string is double -strict $settled] || $settled <= 0} {
        error "the settled ToT is missing"
    }
    if {$value eq ""} {
        return 100.0
    }
    if {![string is double -strict $value]} {
        error "'$value' is no ToT"
    }
    return [expr {100.0 * abs($value - $settled) / $settled}]
}

# start-up sweep as rows of delay (us), ToT (us, or spoilt) and error against settled (%)
proc tot::write_sweep {path delays tots settled} {
    if {[llength $delays] == 0 || [llength $delays] != [llength $tots]} {
        error "the sweep needs one ToT for each delay"
    }
    set channel [open $path w]
    puts $channel "delay_us tot_us error_pct"
    foreach delay $delays value $tots {
        set shown [expr {$value eq "" ? "spoilt" : [format %.5g [expr {$value * 1e6}]]}]
        puts $channel "[format %.4g [expr {$delay * 1e6}]] $shown [format %.4g [error_pct $value $settled]]"
    }
    close $channel
    return $path
}

# ToT at a charge between two measured charges, on the straight line through its neighbours
proc tot::at_charge {charges tots charge} {
    if {[llength $charges] < 2 || [llength $charges] != [llength $tots]} {
        error "an interpolation needs two charges or more, each with a ToT"
    }
    foreach low [lrange $charges 0 end-1] high [lrange $charges 1 end] \
            low_tot [lrange $tots 0 end-1] high_tot [lrange $tots 1 end] {
        if {$high <= $low} {
            error "charges must rise: $high after $low"
        }
        if {$charge >= $low && $charge <= $high} {
            return [expr {$low_tot + ($high_tot - $low_tot) * ($charge - $low) / double($high - $low)}]
        }
    }
    error "$charge e- lies outside the measured charges"
}

# how long out stays below vth after the park release, up to a hit: the last rise of out through
# vth before the hit, counted from the release, the hit itself where out is still below then, and
# 0 where out never lies below
proc tot::below_after {table release hit_time} {
    set times [dict get $table time]
    set out [dict get $table out]
    set vth [dict get $table vth]
    if {$release >= $hit_time || $release < [lindex $times 0] || $hit_time > [lindex $times end]} {
        error "the record does not hold the span from the release to the hit"
    }
    set last 0.0
    set previous {}
    foreach time $times value $out level $vth {
        if {$time < $release} continue
        if {$time >= $hit_time} break
        set margin [expr {$value - $level}]
        if {$margin < 0} {
            set last [expr {$hit_time - $release}]
        } elseif {$previous ne "" && [lindex $previous 1] < 0} {
            lassign $previous previous_time previous_margin
            set crossing [expr {$previous_time + ($time - $previous_time) * $previous_margin / ($previous_margin - $margin)}]
            set last [expr {$crossing - $release}]
        }
        set previous [list $time $margin]
    }
    return $last
}
