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
