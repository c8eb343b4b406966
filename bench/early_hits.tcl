source [file join [file dirname [info script]] .. scripts ngspice.tcl]
source [file join [file dirname [info script]] .. scripts early_hits.tcl]

set root [pwd]
set directory $env(SIGNOFF_DIR)
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set enable [expr {$early_hits::enable_ns * 1e-9}]
set armed [expr {$enable + $tot::arming_delay}]
set measured [expr {$enable + $early_hits::measured_delay}]

# the logic, built by make logic, must be newer than its source
set library [file join $root build logic cestot_logic_cosim.so]
if {![file exists $library]
        || [file mtime $library] < [file mtime [file join $root rtl cestot_logic.sv]]} {
    puts "the Verilated logic is missing or older than rtl/cestot_logic.sv: run make logic"
    exit 1
}

# settled ToT: the analog channel awake from its operating point, hit at 1 us
set deck [open [file join $directory settled.sp] w]
puts $deck "early_hits: settled 15 ke- hit, 1 nA leakage
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root bench common.spice]
.include [file join $root bench wake.spice]
.include [file join $root spice cestot_afe.spice]
.option num_threads=1
.param thit=1u qhit=$early_hits::measured_charge ileak=1n awake=1

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(disc)
tran 2n 3.5u
wrdata settled.dat disc
.endc
.end"
close $deck
ngspice::run $directory settled.sp
set settled [early_hits::measured_tot [waveform::read [file join $directory settled.dat]] 1e-6 $level]
if {$settled eq ""} {
    puts "the settled hit gave no ToT"
    exit 1
}

# the whole channel with its logic woken from power-down, its hits in name.spice; saves holds
# the vectors to write as {name node}, and a full run ends in the readout
proc channel_deck {name title stop_ns saves} {
    global env root library
    set nodes [lmap pair $saves {lindex $pair 1}]
    set lets [join [lmap pair $saves {string cat "let " [lindex $pair 0] " = " [lindex $pair 1]}] \n]
    set readout [expr {$stop_ns >= $early_hits::stop_ns ? "eprvcd clk rd_shift rd_dout > $name.vcd" : ""}]
    return "$title
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include [file join $root bench common.spice]
.include [file join $root spice cestot_afe.spice]
.include [file join $root spice cestot_channel.spice]
.include $name.spice
.option num_threads=1
.param thit=1 qhit=0 ileak=1n

* the system's reference follows pd
biref vdd iref i={iref_a/(1 + exp((v(pd) - vdd/2)/0.02))}

* host: a digital clock and the stimulus
[channel::host_deck stimulus.txt]

xchannel clk rst_n enable cfg_shift cfg_din rd_shift rd_dout overflow pd
+ in tp vtp_lo vtp_hi vgnd vfbk vth iref vdd 0 cestot_channel

.model channel_logic d_cosim(simulation=\"$library\" delay=100p)
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=2.103f t_rise=150p t_fall=150p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save $nodes
tran 2n ${stop_ns}n
$lets
wrdata $name.dat [lmap pair $saves {lindex $pair 0}]
$readout
.endc
.end"
}

# host stimulus, shared by the runs
channel::write_events [file join $directory stimulus.txt] [early_hits::events]

# with the argument opening, the first hits are aimed so that their hold spans the opening of
# the bias bypasses, from a wake of the channel without hits; with release, they come between the
# park release and the arming of the hold
if {$argc > 1 || ($argc == 1 && [lindex $argv 0] ni {opening release})} {
    puts "usage: tclsh bench/early_hits.tcl ?opening|release?"
    exit 1
}
set mode [lindex $argv 0]
set cases [early_hits::cases]
if {$mode eq "release"} {
    set cases [early_hits::release_cases $env(SIGNOFF_CORNER) $env(SIGNOFF_PROCESS)]
}
if {$mode eq "opening"} {
    set channel [open [file join $directory aim.spice] w]
    puts $channel "ihits 0 in dc 0"
    close $channel
    set deck [open [file join $directory aim.sp] w]
    puts $deck [channel_deck aim "early_hits: wake without hits, for the bypass opening and the arming of the hold" \
        [format %.0f [expr {($enable + 7e-6) * 1e9}]] \
        {{bypass xchannel.xafe.xbias.bypass} {arm_n xchannel.xafe.xamp.arm_n}}]
    close $deck
    ngspice::run $directory aim.sp
    set aim [waveform::read [file join $directory aim.dat]]
    set opening [expr {[early_hits::first_fall $aim bypass $level $enable] - $enable}]
    set arming [expr {[early_hits::first_fall $aim arm_n $level $enable] - $enable}]
    set cases [early_hits::opening_cases [early_hits::opening_delays $opening $arming]]
    puts "note: the bypasses open [format %.2f [expr {$opening * 1e6}]] us and the hold is armed\
        [format %.2f [expr {$arming * 1e6}]] us after enable"
}

# each case: the whole channel with its logic woken from power-down, the first hit, the
# measured hit, sleep and the readout
set count_errors 0
set tots {}
foreach case $cases {
    lassign $case charge delay
    set name hits_[expr {$charge / 1000}]ke_[format %.0f [expr {$delay * 1e9}]]ns
    set channel [open [file join $directory $name.spice] w]
    puts $channel [channel::hit_source ihits [list [expr {$enable + $delay}] $measured] \
        [list $charge $early_hits::measured_charge]]
    close $channel

    set deck [open [file join $directory $name.sp] w]
    puts $deck [channel_deck $name \
        "early_hits: $charge e- at [format %.4g $delay] s after enable, 15 ke- at 10 us, 1 nA leakage" \
        $early_hits::stop_ns {{disc xchannel.disc} {arm_n xchannel.xafe.xamp.arm_n}}]
    close $deck
    ngspice::run $directory $name.sp

    set table [waveform::read [file join $directory $name.dat]]
    set events [bins::read_vcd [file join $directory $name.vcd]]
    set shifts [bins::shift_edges [bins::edges [bins::signal $events clk] rise] [bins::signal $events rd_shift]]
    set bins [bins::decode [bins::signal $events rd_dout] $shifts]
    set expected [early_hits::expected_counts $delay]
    incr count_errors [early_hits::count_errors $bins $expected]
    set tot [early_hits::measured_tot $table $measured $level]
    lappend tots $tot
    set rises [llength [lmap rise [waveform::crossings [dict get $table time] [dict get $table disc] $level rise] {
        expr {$rise > $armed ? $rise : [continue]}
    }]]
    set hold_armed never
    if {![catch {early_hits::first_fall $table arm_n $level $enable} fall]} {
        set hold_armed "at [format %.2f [expr {($fall - $enable) * 1e6}]] us"
    }
    puts "note: $charge e- at [format %.2f [expr {$delay * 1e6}]] us: [tcl::mathop::+ {*}$bins]\
        counts for $expected hits after arming, $rises rising disc edges after arming, ToT at 10 us\
        [expr {$tot eq {} ? {spoilt} : [format %.4g [expr {$tot * 1e6}]]}] us, hold armed $hold_armed"
}

puts "settled_tot_us = [format %.4g [expr {$settled * 1e6}]]"
puts "count_errors = $count_errors"
puts "tot_error_pct = [format %.4g [early_hits::worst_error_pct $tots $settled]]"
