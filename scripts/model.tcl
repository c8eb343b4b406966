source [file join [file dirname [info script]] tot.tcl]

namespace eval model {}

# out just before the hit, and its deepest point after it, as {rest excursion}
proc model::peak {table hit_time} {
    set times [dict get $table time]
    set out [dict get $table out]
    set rest [waveform::at $times $out $hit_time]
    set lowest [waveform::extreme $times $out $hit_time [lindex $times end] min]
    if {$lowest >= $rest} {
        error "out does not fall after the hit at $hit_time s"
    }
    return [list $rest [expr {$rest - $lowest}]]
}

# 10 to 90% of the excursion on the leading edge
proc model::rise_time {table hit_time} {
    lassign [peak $table $hit_time] rest excursion
    set times [dict get $table time]
    set out [dict get $table out]
    foreach share {0.1 0.9} {
        set level [expr {$rest - $share * $excursion}]
        set edge {}
        foreach crossing [waveform::crossings $times $out $level fall] {
            if {$crossing > $hit_time} {
                set edge $crossing
                break
            }
        }
        if {$edge eq ""} {
            error "out does not pass [expr {round($share * 100)}]% of its excursion"
        }
        lappend edges $edge
    }
    return [expr {[lindex $edges 1] - [lindex $edges 0]}]
}

# trip points of a slow ramp of inp down and up through vth, relative to vth, as {lower upper}:
# disc rises as inp falls through the lower one and falls as inp rises through the upper one
proc model::trips {table level} {
    set times [dict get $table time]
    set inp [dict get $table inp]
    set vth [dict get $table vth]
    set rises [waveform::crossings $times [dict get $table disc] $level rise]
    set falls [waveform::crossings $times [dict get $table disc] $level fall]
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        error "the ramp gave [llength $rises] rising and [llength $falls] falling disc edges, not one each"
    }
    set lower [expr {[waveform::at $times $inp $rises] - [waveform::at $times $vth $rises]}]
    set upper [expr {[waveform::at $times $inp $falls] - [waveform::at $times $vth $falls]}]
    if {$falls < $rises} {
        error "disc falls before it rises on the ramp"
    }
    return [list $lower $upper]
}

# disc edges after out passes the trip points, as {leading trailing}
proc model::edge_delays {table hit_time level lower upper} {
    set times [dict get $table time]
    set out [dict get $table out]
    set vth [waveform::at $times [dict get $table vth] $hit_time]
    set pulse [tot::measure $table $hit_time $level]
    if {$pulse eq ""} {
        error "no disc pulse after the hit at $hit_time s"
    }
    set leading {}
    foreach crossing [waveform::crossings $times $out [expr {$vth + $lower}] fall] {
        if {$crossing > $hit_time && $crossing <= [dict get $pulse rise]} {
            set leading [expr {[dict get $pulse rise] - $crossing}]
        }
    }
    set trailing {}
    foreach crossing [waveform::crossings $times $out [expr {$vth + $upper}] rise] {
        if {$crossing > [dict get $pulse rise] && $crossing <= [dict get $pulse fall]} {
            set trailing [expr {[dict get $pulse fall] - $crossing}]
        }
    }
    if {$leading eq "" || $trailing eq ""} {
        error "out does not pass both trip points inside the disc pulse's edges"
    }
    return [list $leading $trailing]
}

# out minus rest a given time after the disc pulse ends
proc model::recovery {table hit_time level rest after} {
    set pulse [tot::measure $table $hit_time $level]
    if {$pulse eq ""} {
        error "no disc pulse after the hit at $hit_time s"
    }
    set times [dict get $table time]
    set when [expr {[dict get $pulse fall] + $after}]
    if {$when > [lindex $times end]} {
        error "the record ends before [format %.3g $when] s"
    }
    return [expr {[waveform::at $times [dict get $table out] $when] - $rest}]
}

# pair slope n UT that gives the measured rest shift: at rest T4 carries the leakage plus k times
# T3's current, so its share of the tail is (leakage + k I_K)/((1 + k) I_K)
proc model::pair_voltage {shift leakage discharge ratio} {
    if {$shift <= 0} {
        error "out must fall with leakage, but moves by [format %.3g $shift] V"
    }
    set tail [expr {(1 + $ratio) * $discharge}]
    set share [expr {($leakage + $ratio * $tail) / ((1 + $ratio) * $tail)}]
    return [expr {$shift / log($share / ($ratio * (1 - $share)))}]
}

# one fixed-point step on a parameter whose figure grows as value^power
proc model::step {value target measured power} {
    if {$measured <= 0 || $target <= 0} {
        error "a calibration figure is not positive: target $target, model $measured"
    }
    return [expr {$value * pow($target / $measured, 1.0 / $power)}]
}
