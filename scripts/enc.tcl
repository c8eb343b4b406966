source [file join [file dirname [info script]] waveform.tcl]

namespace eval enc {}

# rms of a noise density given in V/rtHz, trapezoids on the squared density
proc enc::integrate {frequencies densities} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "a spectrum needs at least two points with a density each"
    }
    set total 0.0
    set previous_frequency [lindex $frequencies 0]
    set previous_power [expr {[lindex $densities 0] ** 2}]
    foreach frequency [lrange $frequencies 1 end] density [lrange $densities 1 end] {
        if {$frequency <= $previous_frequency} {
            error "frequencies must rise: $frequency after $previous_frequency"
        }
        set power [expr {$density * $density}]
        set total [expr {$total + 0.5 * ($power + $previous_power) * ($frequency - $previous_frequency)}]
        set previous_frequency $frequency
        set previous_power $power
    }
    return [expr {sqrt($total)}]
}

# peak excursion of out below its level just before the hit
proc enc::peak {times values hit_time window} {
    set before [waveform::at $times $values [expr {$hit_time - 1e-9}]]
    set lowest [waveform::extreme $times $values $hit_time [expr {$hit_time + $window}] min]
    set peak [expr {$before - $lowest}]
    if {$peak <= 0} {
        error "out does not fall after the hit"
    }
    return $peak
}

# equivalent noise charge in electrons
proc enc::electrons {noise_rms peak charge_e} {
    if {$peak <= 0 || $charge_e <= 0} {
        error "peak and charge must be positive"
    }
    return [expr {$noise_rms / ($peak / $charge_e)}]
}

# upcrossing rate of zero for noise of the given density, from the spectral moments
proc enc::zero_crossing_rate {frequencies densities} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "a spectrum needs at least two points with a density each"
    }
    set moment0 0.0
    set moment2 0.0
    set previous_frequency [lindex $frequencies 0]
    set previous_power [expr {[lindex $densities 0] ** 2}]
    foreach frequency [lrange $frequencies 1 end] density [lrange $densities 1 end] {
        if {$frequency <= $previous_frequency} {
            error "frequencies must rise: $frequency after $previous_frequency"
        }
        set power [expr {$density * $density}]
        set step [expr {$frequency - $previous_frequency}]
        set moment0 [expr {$moment0 + 0.5 * ($power + $previous_power) * $step}]
        set moment2 [expr {$moment2 + 0.5 * ($power * $frequency ** 2
            + $previous_power * $previous_frequency ** 2) * $step}]
        set previous_frequency $frequency
        set previous_power $power
    }
    if {$moment0 <= 0} {
        error "the spectrum holds no noise"
    }
    return [expr {sqrt($moment2 / $moment0)}]
}

# Rice's rate of noise crossings of a level margin away from the mean
proc enc::firing_rate {crossing_rate noise_rms margin} {
    if {$noise_rms <= 0 || $crossing_rate <= 0} {
        error "noise and crossing rate must be positive"
    }
    if {$margin <= 0} {
        error "the threshold lies at or beyond the resting output: margin $margin"
    }
    return [expr {$crossing_rate * exp(-($margin ** 2) / (2.0 * $noise_rms ** 2))}]
}

# the larger of two figures
proc enc::worse {first second} {
    if {![string is double -strict $first] || ![string is double -strict $second]} {
        error "figures must be numbers: '$first' '$second'"
    }
    return [expr {max($first, $second)}]
}
