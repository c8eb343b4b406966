namespace eval loop_gain {}

# control lines for a loop broken by vsource (positive side on the receiver node) with a
# current source injecting into the driver node; both take their AC values from vz_ac and iz_ac
proc loop_gain::control {driver receiver vsource start stop} {
    return "ac dec 40 $start $stop
let tv = -v($driver)/v($receiver)
alterparam vz_ac=0
alterparam iz_ac=1
reset
ac dec 40 $start $stop

* current from the driver into the receiver enters vsource at its negative terminal
let into_receiver = -i($vsource)
let ti = (1 - into_receiver)/into_receiver
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
meas ac crossover_hz when magnitude=1 fall=last
meas ac phase_at_crossover find phase at=crossover_hz
meas ac phase_at_start find phase at=$start
meas ac loop_gain_start find magnitude at=$start"
}

# phase margin from the phase at crossover, measured from where the loop gain starts, which is
# taken as positive real. Broken at the input gate, the leakage loop of the amplifier is open and
# its integrator adds a pair of right-half-plane poles near 2 kHz, which turn the continuous phase
# up by 180 deg while the gain is still above 10^4, so a phase that leads the start at the
# crossover is taken one turn back. A lag is never wrapped, so that a loop that lags more than a
# turn still fails.
proc loop_gain::margin {phase_at_crossover phase_at_start} {
    set lag [expr {$phase_at_crossover - 360.0 * round($phase_at_start / 360.0)}]
    if {$lag > 0} {
        set lag [expr {$lag - 360.0 * ceil($lag / 360.0)}]
    }
    return [expr {180.0 + $lag}]
}

# figures from an ngspice log of the lines above
proc loop_gain::figures {log} {
    foreach name {crossover_hz phase_at_crossover phase_at_start loop_gain_start} {
        if {![regexp "\\m$name\\s+=\\s+(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "the log has no $name"
        }
        set figure($name) $value
    }
    return [dict create crossover_hz $figure(crossover_hz) loop_gain_start $figure(loop_gain_start) \
        phase_margin_deg [margin $figure(phase_at_crossover) $figure(phase_at_start)]]
}
