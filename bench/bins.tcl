source [file join [file dirname [info script]] .. scripts model.tcl]
source [file join [file dirname [info script]] .. scripts bins.tcl]

set root [pwd]
set directory $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set level [expr {$vdd / 2.0}]
set electron 1.602177e-19
set period 10e-9
set guard 2e-9

# thresholds 6 clocks apart over the model's ToT of about 2 to 19 ke-. The shortest pulse of
# the model lasts about 22 clocks, since its pair lags out, so T_0 sits above it.
set thresholds {}
for {set i 0} {$i < 16} {incr i} {
    lappend thresholds [expr {30 + 6 * $i}]
}

# ToTs in clocks: below T_0, then one below, on and one above T_0, T_3, T_7, T_11 and T_15,
# then one that saturates the counter, and last one that enable cuts
set planned {24}
foreach i {0 3 7 11 15} {
    set value [lindex $thresholds $i]
    lappend planned [expr {$value - 1}] $value [expr {$value + 1}]
}
set saturating 1080
set cut_clocks 80
lappend planned $saturating $cut_clocks

# host timing in ns, every change on a falling clock edge
set reset_ns 30
set config_ns 40
set enable_ns 2000
set first_hit_ns 10000
set hit_spacing_ns 3000
set saturating_recovery_ns 12000
set cut_after_clocks 40
set read_after_ns 1000

# the logic, built by make logic, must be newer than its source
set library [file join $root build logic cestot_logic_cosim.so]
if {![file exists $library]
        || [file mtime $library] < [file mtime [file join $root rtl cestot_logic.sv]]} {
    puts "the Verilated logic is missing or older than rtl/cestot_logic.sv: run make logic"
    exit 1
}

# the model at its default parameters
model::compile $root $directory

# the model alone: a charge sweep, then the whole hit sequence
proc model_deck {name body} {
    global directory root vdd
    set deck [open [file join $directory $name.sp] w]
    puts $deck "bins: the model alone
.param vdd=$vdd
.include [file join $root bench common.spice]
.option num_threads=1
.param thit=1u qhit=0 ileak=0

nafe in vgnd vfbk vth out disc vdd 0 afe
.model afe cestot_afe_model
$body"
    close $deck
    ngspice::run $directory $name.sp
}

set sweep_charges {1700 1800 2000 3000 4000 5000 6000 8000 10000 13000 16000 20000
    25000 30000 100000 200000 300000 400000}
model_deck sweep ".control
pre_osdi cestot_afe.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach charge [join $sweep_charges { }]
    alterparam qhit = \$charge
    reset
    save disc
    tran 1n 18u 0 2n
    wrdata sweep_{\$charge}.dat disc
end
.endc
.end"

# ToT in clocks and rise delay against charge
set curve {}
foreach charge $sweep_charges {
    set table [waveform::read [file join $directory sweep_$charge.dat]]
    set pulse [waveform::pulse_after [dict get $table time] [dict get $table disc] $level 1e-6]
    if {$pulse eq ""} {
        puts "the model gave no disc pulse at $charge e-"
        exit 1
    }
    lassign $pulse rise fall
    lappend curve [list $charge [expr {($fall - $rise) / $period}] [expr {$rise - 1e-6}]]
}

# charge and rise delay for a ToT, by interpolation in the sweep
proc aim {clocks} {
    global curve
    foreach low [lrange $curve 0 end-1] high [lrange $curve 1 end] {
        lassign $low q0 n0 d0
        lassign $high q1 n1 d1
        if {$clocks >= $n0 && $clocks <= $n1} {
            set fraction [expr {($clocks - $n0) / ($n1 - $n0)}]
            return [list [expr {$q0 + $fraction * ($q1 - $q0)}] [expr {$d0 + $fraction * ($d1 - $d0)}]]
        }
    }
    error "a ToT of $clocks clocks lies outside the sweep"
}

# first hit times and charges; each disc pulse is to rise on a falling clock edge, mid-way
# between two rises
set times {}
set charges {}
set targets {}
set start $first_hit_ns
foreach clocks $planned {
    lassign [aim $clocks] charge delay
    if {$clocks == $cut_clocks} {
        set start [expr {$previous_start + $saturating * 10 + $saturating_recovery_ns}]
    }
    set target_ns [expr {10 * round(($start + 40) / 10.0)}]
    lappend targets [expr {$target_ns * 1e-9}]
    lappend times [expr {$target_ns * 1e-9 - $delay}]
    lappend charges $charge
    set previous_start $start
    incr start $hit_spacing_ns
}
set cut_rise_ns [expr {round([lindex $targets end] * 1e9)}]
set sleep_ns [expr {$cut_rise_ns + 10 * $cut_after_clocks}]
set read_ns [expr {$cut_rise_ns + 10 * $cut_clocks + $read_after_ns}]
set stop_ns [expr {$read_ns + 2560 + 200}]

# the whole sequence on the model alone, each hit moved in time and charge until its pulse
# rises and falls mid-way between clock rises
proc measure_sequence {} {
    global directory times charges stop_ns level
    set channel [open [file join $directory hits.spice] w]
    puts $channel [channel::hit_source ibins_hits $times $charges]
    close $channel
    model_deck sequence ".include hits.spice
.control
pre_osdi cestot_afe.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save disc
tran 1n ${stop_ns}n 0 2n
wrdata sequence.dat disc
.endc
.end"
    set table [waveform::read [file join $directory sequence.dat]]
    set result {}
    foreach time $times {
        set pulse [waveform::pulse_after [dict get $table time] [dict get $table disc] $level $time]
        if {$pulse eq ""} {
            error "no disc pulse after the hit at $time s"
        }
        lappend result $pulse
    }
    return $result
}

# hits.spice keeps the last sequence measured
for {set round 1} {$round <= 8} {incr round} {
    set pulses [measure_sequence]
    set worst 0.0
    set rise_errors {}
    set width_errors {}
    foreach pulse $pulses target $targets clocks $planned {
        lassign $pulse rise fall
        set rise_error [expr {$rise - $target}]
        set fall_error [expr {$fall - $target - $clocks * $period}]
        set worst [expr {max($worst, abs($rise_error), abs($fall_error))}]
        lappend rise_errors $rise_error
        lappend width_errors [expr {$fall_error - $rise_error}]
    }
    puts "note: aim round $round, worst disc edge [format %.3g [expr {$worst * 1e9}]] ns from mid-period"
    if {$worst < 0.5e-9} {
        break
    }
    set times [lmap time $times error $rise_errors {expr {$time - $error}}]
    set charges [lmap charge $charges clocks $planned error $width_errors {
        set slope [expr {[lindex [aim [expr {$clocks + 0.5}]] 0] - [lindex [aim [expr {$clocks - 0.5}]] 0]}]
        expr {$charge - $slope * $error / $period}
    }]
}

# host: reset, thresholds, wake, sleep during the last hit, then the readout
set stream [channel::config_stream $thresholds 0 0]
set events [dict create 0 {0 0 0 0 0} $reset_ns {1 0 0 0 0}]
set time $config_ns
foreach bit $stream {
    dict set events $time [list 1 0 1 $bit 0]
    incr time 10
}
dict set events $time {1 0 0 0 0}
dict set events $enable_ns {1 1 0 0 0}
dict set events $sleep_ns {1 0 0 0 0}
dict set events $read_ns {1 0 0 0 1}
dict set events [expr {$read_ns + 2560}] {1 0 0 0 0}
channel::write_events [file join $directory stimulus.txt] $events

# the model with the Verilated logic; disc reaches the synchroniser through a kit buffer,
# and the logic's digital nodes are dumped as they change
set deck [open [file join $directory bins.sp] w]
puts $deck "bins: thresholds, wake, hits of known ToT, sleep, readout
.include $env(SIGNOFF_HEADER)
.include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include [file join $root bench common.spice]
.include hits.spice
.option num_threads=1
.param thit=1u qhit=0 ileak=0

nafe in vgnd vfbk vth out disc vdd 0 afe
.model afe cestot_afe_model

* host: a digital clock and the stimulus on falling edges
[channel::host_deck stimulus.txt]

alogic \[clk rst_n enable disc_logic cfg_shift cfg_din rd_shift\]
+ \[rd_dout pd boost park trim3 trim2 trim1 trim0 krum1 krum0 overflow\] channel_logic
.model channel_logic d_cosim(simulation=\"$library\" delay=100p)

xdisc_buffer disc 0 0 vdd vdd disc_pin sky130_fd_sc_hd__buf_1
adisc \[disc_pin\] \[disc_logic\] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

.control
pre_osdi cestot_afe.osdi
set num_threads=1
save disc
tran 1n ${stop_ns}n 0 2n
eprvcd clk enable rd_shift disc_logic rd_dout overflow > bins.vcd
.endc
.end"
close $deck
ngspice::run $directory bins.sp

# expected counts from the disc edges and clock rises that the logic saw
set events [bins::read_vcd [file join $directory bins.vcd]]
set clock [bins::edges [bins::signal $events clk] rise]
set pulses [bins::pulses [bins::signal $events disc_logic]]
if {[catch {bins::expect $pulses $clock [bins::signal $events enable] $thresholds $guard} hits]} {
    puts "the bench can't decide the expected counts: $hits"
    exit 1
}
puts "note: closest disc edge to a clock rise at the logic's input\
    [format %.2f [expr {[bins::clearance $pulses $clock] * 1e9}]] ns"

# the cut hit counts only up to the sleep
set counts [lmap hit $hits {dict get $hit count}]
set fates [lmap hit $hits {dict get $hit fate}]
set wanted [lmap clocks [lreplace $planned end end $cut_after_clocks] {
    expr {min($clocks, $bins::count_limit)}
}]
if {[llength $hits] != [llength $planned] || $counts ne $wanted
        || [lindex $fates end] ne "cut" || "asleep" in $fates} {
    puts "note: counts [join $counts { }]"
    puts "the disc pulses missed their planned ToTs, so the bench does not cover its cases"
    exit 1
}

set shifts [bins::shift_edges $clock [bins::signal $events rd_shift]]
set read [bins::decode [bins::signal $events rd_dout] $shifts]
set expected [bins::expected_bins $hits]
set overflow_errors [bins::overflow_errors [bins::signal $events overflow] $hits $shifts]
set tally [bins::tally $hits]

puts "note: thresholds [join $thresholds { }]"
puts "note: counts [join $counts { }]"
puts "note: bins expected [join $expected { }]"
puts "note: bins read [join $read { }]"
puts "note: overflow errors $overflow_errors"
puts "failures = [expr {[bins::failures $read $expected] + $overflow_errors}]"
foreach name {fed binned dropped saturated cut} {
    puts "hits_$name = [dict get $tally $name]"
}
