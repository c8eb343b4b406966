source [file join [file dirname [info script]] tot.tcl]
source [file join [file dirname [info script]] ngspice.tcl]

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

# the disc pulse of a hit, as tot::measure gives it, failing where there is none
proc model::pulse {table hit_time level} {
    set pulse [tot::measure $table $hit_time $level]
    if {$pulse eq ""} {
        error "no disc pulse after the hit at $hit_time s"
    }
    return $pulse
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
    set pulse [pulse $table $hit_time $level]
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

# time for out to come half way back from its deepest point after a step of leakage into in,
# which the pair takes at once and the leakage loop then returns
proc model::loop_half_time {table step_time} {
    set times [dict get $table time]
    set out [dict get $table out]
    set rest [waveform::at $times $out $step_time]
    set lowest [waveform::extreme $times $out $step_time [lindex $times end] min]
    set depth [expr {$rest - $lowest}]
    if {$depth < 0.1e-3} {
        error "out moves [format %.3g [expr {$depth * 1e3}]] mV after the leakage step, too little to time"
    }
    set deepest {}
    foreach time $times value $out {
        if {$time >= $step_time && $value == $lowest} {
            set deepest $time
            break
        }
    }
    foreach crossing [waveform::crossings $times $out [expr {$rest - $depth / 2.0}] rise] {
        if {$crossing > $deepest} {
            return [expr {$crossing - $deepest}]
        }
    }
    error "out is not half way back by the end of the record"
}

# one fixed-point step on a parameter whose figure grows as value^power, by a factor of two at most
proc model::step {value target measured power} {
    if {$measured <= 0 || $target <= 0} {
        error "a calibration figure is not positive: target $target, model $measured"
    }
    set factor [expr {pow($target / $measured, 1.0 / $power)}]
    return [expr {$value * min(2.0, max(0.5, $factor))}]
}

# the model compiled afresh into directory, so that a failed build can't leave an old library
proc model::compile {root directory} {
    set library [file join $directory cestot_afe.osdi]
    file delete $library
    catch {exec openvaf [file join $root model cestot_afe.va] -o $library 2>@1} message
    if {![file exists $library]} {
        puts "openvaf failed: $message"
        exit 1
    }
    return $library
}

# model card from a dictionary of parameters
proc model::card {parameters} {
    set line ".model afe cestot_afe_model"
    dict for {name value} $parameters {
        append line "\n+ $name=[format %.6g $value]"
    }
    return $line
}

# runs of the model with the sensor of the benches, each a file name and the parameters it sets
# (qhit, thit, ileak, and qsecond and tsecond for a second hit); returns the tables by file name
# An alterparam holds into the runs after it, so a run inherits every parameter that it leaves out.
proc model::simulate {root directory name card vdd hit_time stop runs} {
    set deck [open [file join $directory $name.sp] w]
    puts $deck "model: Verilog-A amplifier and discriminator
.param vdd=$vdd
.include [file join $root bench common.spice]
.option num_threads=1
.param thit=$hit_time qhit=0 ileak=0 qsecond=0 tsecond=1 istep=0 tstep=1

ihit_second 0 in dc 0 pulse(0 {qsecond*electron/10n} {tsecond} 0.1n 0.1n 9.9n 1)
ileak_step 0 in dc 0 pulse(0 {istep} {tstep} 10n 10n 1 1)
nafe in vgnd vfbk vth out disc vdd 0 afe
$card

.control
pre_osdi cestot_afe.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames"
    foreach run $runs {
        lassign $run file settings
        dict for {parameter value} $settings {
            puts $deck "alterparam $parameter = $value"
        }
        puts $deck "reset\ntran 1n $stop\nlet vth = v(vth)\nwrdata $file.dat out disc vth"
    }
    puts $deck ".endc\n.end"
    close $deck
    ngspice::run $directory $name.sp
    set tables {}
    foreach run $runs {
        set file [lindex $run 0]
        dict set tables $file [waveform::read [file join $directory $file.dat]]
    }
    return $tables
}
