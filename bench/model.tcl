source [file join [file dirname [info script]] .. scripts model.tcl]

set root [pwd]
set directory $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set level [expr {$vdd / 2.0}]
set electron 1.602177e-19
set hit_time 1e-6
set leakage 1e-9
set calibration_charges {4000 25000}
set curve_charges {4000 7000 10000 13000 16000 19000 22000 25000}

# a small step of leakage, whose return the leakage loop times
set step_current 0.2e-9
set step_time 1e-6
set step_stop 21e-6

# hits on the transistors and the end of each record, long enough for a ToT three times the
# design's
set transistor_runs {4000 3e-6 15000 5e-6 25000 7e-6}
set model_stop 10e-6

# transistors: rest at 0 and 1 nA, then isolated hits of 4, 15 and 25 ke-
set deck [open [file join $directory transistors.sp] w]
puts $deck "model: amplifier and discriminator on transistors
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root bench common.spice]
.include [file join $root bench awake.spice]
.include [file join $root spice cestot_afe.spice]
.option num_threads=1 sparse
.param thit=$hit_time qhit=0 ileak=0 istep=0

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe
ileak_step 0 in dc 0 pulse(0 {istep} $step_time 10n 10n 1 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo rest_0 \$&v(xafe.out)
echo vfbk_level \$&v(vfbk)
alterparam ileak = $leakage
reset
op
echo rest_1 \$&v(xafe.out)
alterparam ileak = 0
alterparam istep = $step_current
reset
save v(xafe.out)
tran 5n $step_stop
let out = v(xafe.out)
wrdata transistors_step.dat out
alterparam istep = 0
[join [lmap {charge stop} $transistor_runs {
    format "alterparam qhit = %d\nreset\nsave v(xafe.out) v(disc) v(vth)\ntran 1n %g\nlet out = v(xafe.out)\nlet vth = v(vth)\nwrdata transistors_%d.dat out disc vth" $charge $stop $charge
}] \n]
.endc
.end"
close $deck

# discriminator alone with its bias and trim, inp ramped 10 mV either side of vth at 2 mV/us
set deck [open [file join $directory disc.sp] w]
puts $deck "model: discriminator trip points
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root bench common.spice]
.include [file join $root bench awake.spice]
.option num_threads=1 sparse
.param thit=1 qhit=0 ileak=0

* the sensor has no amplifier here, so a resistor gives its node a dc path
rsensor in vgnd 1meg

vinp inp_source 0 pwl(0 {vth_start + 10m} 2u {vth_start + 10m} 12u {vth_start - 10m} 14u {vth_start - 10m}
+ 24u {vth_start + 10m})
rinp inp_source inp 10k
xbias iref pd boost park krum1 krum0 vbn_tail vbp_src vbp_casc vbn_casc vbn_krum vpre
+ vbn_disc vbn_dac vdd 0 vbn_timer bias_gen
xtrim trim3 trim2 trim1 trim0 vbn_dac trim_p trim_n vdd 0 trim_dac
xdisc inp vth trim_p trim_n vbn_disc disc pd vdd 0 disc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(vth) v(disc)
tran 10n 26u
let inp = v(inp)
let vth = v(vth)
wrdata disc.dat inp vth disc
.endc
.end"
close $deck

set log [ngspice::run $directory transistors.sp]
foreach name {rest_0 rest_1 vfbk_level} {
    set $name [tot::read_level $log $name]
}
ngspice::run $directory disc.sp
lassign [model::trips [waveform::read [file join $directory disc.dat]] $level] lower upper

set transistors(step) [waveform::read [file join $directory transistors_step.dat]]
foreach charge {4000 15000 25000} {
    set transistors($charge) [waveform::read [file join $directory transistors_$charge.dat]]
    set pulse [tot::measure $transistors($charge) $hit_time $level]
    if {$pulse eq ""} {
        puts "the transistors gave no ToT at $charge e-"
        exit 1
    }
    set transistor_tot($charge) [dict get $pulse tot]
}

# figures that the model must reproduce
proc figures {tables} {
    global hit_time level lower upper step_time
    set small [dict get $tables 4000]
    set large [dict get $tables 25000]
    lassign [model::peak $small $hit_time] rest_small excursion_small
    lassign [model::peak $large $hit_time] rest_large excursion_large
    set tot_small [dict get [model::pulse $small $hit_time $level] tot]
    set tot_large [dict get [model::pulse $large $hit_time $level] tot]
    lassign [model::edge_delays $large $hit_time $level $lower $upper] leading trailing
    return [dict create \
        gain [expr {($excursion_large - $excursion_small) / 21000.0}] \
        tot_slope [expr {($tot_large - $tot_small) / 21000.0}] \
        tot_large $tot_large \
        rise [model::rise_time $large $hit_time] \
        leading $leading trailing $trailing \
        loop_half [model::loop_half_time [dict get $tables step] $step_time]]
}
set target [figures [dict create 4000 $transistors(4000) 25000 $transistors(25000) step $transistors(step)]]

model::compile $root $directory

# hits of the given charges and, on request, the leakage step, in one run of the model
proc run_model {name charges {step 0}} {
    global directory vdd root hit_time parameters model_stop step_current step_time step_stop
    set runs [lmap charge $charges {list ${name}_$charge [dict create qhit $charge istep 0]}]
    set stop $model_stop
    if {$step} {
        lappend runs [list ${name}_step [dict create qhit 0 istep $step_current tstep $step_time]]
        set stop [expr {max($stop, $step_stop)}]
    }
    set tables [model::simulate $root $directory $name [model::card $parameters] $vdd $hit_time $stop $runs]
    set result [dict create {*}[concat {*}[lmap charge $charges {list $charge [dict get $tables ${name}_$charge]}]]]
    if {$step} {
        dict set result step [dict get $tables ${name}_step]
    }
    return $result
}

# first guesses from the transistors' figures
set discharge [expr {$electron / [dict get $target tot_slope]}]
set parameters [dict create \
    cf_eff [expr {$electron / [dict get $target gain]}] \
    tau_rise [expr {[dict get $target rise] / 2.2}] \
    rest_offset [expr {$rest_0 - $vfbk_level}] \
    i_dis $discharge \
    v_pair 30e-3 \
    tau_pair 110e-9 \
    tau_loop 2.5e-6 \
    disc_offset [expr {($lower + $upper) / 2}] \
    hysteresis [expr {$upper - $lower}] \
    tau_disc_on [expr {[dict get $target leading] / log(2)}] \
    tau_disc_off [expr {[dict get $target trailing] / log(2)}]]

# fixed-point calibration: each parameter moves by the ratio of its figure on the transistors
# to the model's, with the sign of its effect. tau_pair keeps its first guess, since a fit to the
# time of the 4 ke- peak diverged.
set steps {
    cf_eff gain -1
    i_dis tot_slope -1
    v_pair tot_large 1
    tau_rise rise 1
    tau_loop loop_half 1
    tau_disc_on leading 1
    tau_disc_off trailing 1
}
for {set round 1} {$round <= 40} {incr round} {
    set fitted [figures [run_model calibration $calibration_charges 1]]
    set residual 0.0
    foreach {name figure power} $steps {
        set error [expr {abs([dict get $fitted $figure] / [dict get $target $figure] - 1)}]
        set residual [expr {max($residual, $error)}]
        dict set parameters $name [model::step [dict get $parameters $name] \
            [dict get $target $figure] [dict get $fitted $figure] $power]
    }
    puts "note: calibration round $round, worst figure [format %.3g [expr {100 * $residual}]]% off"
}

# predictions
set tables [run_model curve [lsort -integer -unique [concat $curve_charges 15000]]]
set points {}
set tots {}
foreach charge $curve_charges {
    set pulse [tot::measure [dict get $tables $charge] $hit_time $level]
    if {$pulse eq ""} {
        puts "the model gave no ToT at $charge e-"
        exit 1
    }
    lappend points $charge
    lappend tots [dict get $pulse tot]
}
set model_15ke [dict get [model::pulse [dict get $tables 15000] $hit_time $level] tot]

set channel [open [file join $directory model_parameters.spice] w]
puts $channel "* written by bench/model.tcl from the transistors at $env(SIGNOFF_CORNER)\n* vdd $vdd\n[model::card $parameters]"
close $channel

puts "rest_shift_transistors_mv = [format %.3g [expr {($rest_0 - $rest_1) * 1e3}]]"
puts "calibration_residual_pct = [format %.3g [expr {100 * $residual}]]"
# parameters as figures, in the units of the datasheet
foreach {name figure scale} {
    cf_eff cf_eff_ff 1e15
    tau_rise tau_rise_ns 1e9
    rest_offset rest_offset_mv 1e3
    i_dis i_dis_na 1e9
    v_pair v_pair_mv 1e3
    tau_pair tau_pair_ns 1e9
    tau_loop tau_loop_us 1e6
    disc_offset disc_offset_mv 1e3
    hysteresis hysteresis_mv 1e3
    tau_disc_on tau_disc_on_ns 1e9
    tau_disc_off tau_disc_off_ns 1e9
} {
    puts "$figure = [format %.4g [expr {[dict get $parameters $name] * $scale}]]"
}
foreach charge {4000 15000 25000} {
    puts "tot_[expr {$charge / 1000}]ke_transistors_us = [format %.4g [expr {$transistor_tot($charge) * 1e6}]]"
}
puts "tot_15ke_us = [format %.4g [expr {$model_15ke * 1e6}]]"
puts "tot_15ke_error_pct = [format %.3g [tot::error_pct $model_15ke $transistor_tot(15000)]]"
puts "tot_4ke_us = [format %.4g [expr {[lindex $tots 0] * 1e6}]]"
puts "tot_25ke_us = [format %.4g [expr {[lindex $tots end] * 1e6}]]"
puts "inl_pct = [format %.3g [tot::inl_pct $points $tots [lindex $tots end]]]"
