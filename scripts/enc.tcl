source [file join [file dirname [info script]] waveform.tcl]

namespace eval enc {}

# integral of f^order times the squared density, trapezoids on the integrand
proc enc::moment {frequencies densities order} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "a spectrum needs at least two points with a density each"
    }
    set total 0.0
    set previous_frequency [lindex $frequencies 0]
    set previous_term [expr {[lindex $densities 0] ** 2 * $previous_frequency ** $order}]
    foreach frequency [lrange $frequencies 1 end] density [lrange $densities 1 end] {
        if {$frequency <= $previous_frequency} {
            error "frequencies must rise: $frequency after $previous_frequency"
        }
        set term [expr {$density * $density * $frequency ** $order}]
        set total [expr {$total + 0.5 * ($term + $previous_term) * ($frequency - $previous_frequency)}]
        set previous_frequency $frequency
        set previous_term $term
    }
    return $total
}

# rms of a noise density given in V/rtHz
proc enc::integrate {frequencies densities} {
    return [expr {sqrt([moment $frequencies $densities 0])}]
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
    set moment0 [moment $frequencies $densities 0]
    if {$moment0 <= 0} {
        error "the spectrum holds no noise"
    }
    return [expr {sqrt([moment $frequencies $densities 2] / $moment0)}]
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
