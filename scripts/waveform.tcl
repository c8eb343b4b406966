namespace eval waveform {
    namespace export read crossings pulse_after
}

# table written by ngspice wrdata with wr_vecnames and wr_singlescale
proc waveform::read {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform file $path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $row: [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# interpolated times where v passes level in the given direction
proc waveform::crossings {times values level direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous_value < $level && $value >= $level}]
        set falling [expr {$previous_value > $level && $value <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# the first high pulse that starts after start; empty when the signal never rises,
# or rises and does not fall again before the end of the record
proc waveform::pulse_after {times values level start} {
    foreach rise [crossings $times $values $level rise] {
        if {$rise < $start} {
            continue
        }
        foreach fall [crossings $times $values $level fall] {
            if {$fall > $rise} {
                return [list $rise $fall]
            }
        }
        return {}
    }
    return {}
}

# value at time by linear interpolation
proc waveform::at {times values when} {
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    if {$when < $previous_time || $when > [lindex $times end]} {
        error "time $when lies outside the record"
    }
    foreach time $times value $values {
        if {$time >= $when} {
            if {$time == $previous_time} {
                return $value
            }
            set fraction [expr {($when - $previous_time) / double($time - $previous_time)}]
            return [expr {$previous_value + $fraction * ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
}

# extreme of values between two times
proc waveform::extreme {times values from to kind} {
    set found {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$found eq "" || ($kind eq "min" && $value < $found) || ($kind eq "max" && $value > $found)} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "no sample between $from and $to"
    }
    return $found
}

# high pulses after start, counting one already high at start
proc waveform::count_pulses {times values level start} {
    set count [expr {[at $times $values $start] >= $level}]
    foreach rise [crossings $times $values $level rise] {
        if {$rise > $start} {
            incr count
        }
    }
    return $count
}
