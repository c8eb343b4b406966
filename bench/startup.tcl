source [file join [file dirname [info script]] .. scripts ngspice.tcl]
source [file join [file dirname [info script]] .. scripts tot.tcl]

set root [pwd]
set directory $env(SIGNOFF_DIR)
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set code [expr {$argc > 0 ? [lindex $argv 0] : 0}]
if {$code ni {0 1 2 3}} {
    puts "the tail code must be 0 to 3, not $code"
    exit 1
}
set mode [expr {$argc > 1 ? [lindex $argv 1] : "search"}]
if {$mode ni {search sweep}} {
    puts "the mode must be search or sweep, not $mode"
    exit 1
}
set enable 0.1e-6
set armed [expr {$enable + $tot::arming_delay}]
set tolerance 0.05

# one deck: awake from its operating point for the settled hit, or woken at ten
proc write_deck {name awake hit stop} {
    global root directory env code
    set deck [open [file join $directory $name.sp] w]
    puts $deck "startup: 15 ke- hit at [format %.4g $hit] s, 1 nA leakage
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root bench common.spice]
.include [file join $root bench wake.spice]
.include [file join $root spice cestot_afe.spice]
.option num_threads=1
.param thit=$hit qhit=15000 ileak=1n awake=$awake
.param tail_code1=[expr {$code >> 1}] tail_code0=[expr {$code & 1}]

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xafe.out) v(disc) v(vth) v(xafe.lk)
tran 2n $stop
let out = v(xafe.out)
let vth = v(vth)
wrdata $name.dat out disc vth
meas tran lk_level find v(xafe.lk) at=[expr {$awake ? 0.9e-6 : 2.1e-6}]
echo [expr {$awake ? {lk_settled} : {lk_release}}] \$&lk_level
.endc
.end"
    close $deck
}

# settled ToT from the operating point, hit at 1 us
write_deck settled 1 1e-6 3.5e-6
set log [ngspice::run $directory settled.sp]
set lk_settled [tot::read_level $log lk_settled]
set pulse [tot::measure [waveform::read [file join $directory settled.dat]] 1e-6 $level 0]
if {$pulse eq ""} {
    puts "the settled hit gave no ToT"
    exit 1
}
set settled [dict get $pulse tot]

# a hit at delay after enable
set lk_release {}
proc evaluate {delay} {
    global directory enable level armed lk_release
    set name hit_[format %.0f [expr {$delay * 1e9}]]
    set hit [expr {$enable + $delay}]
    write_deck $name 0 $hit [expr {$hit + 2.2e-6}]
    set log [ngspice::run $directory $name.sp]
    set lk_release [tot::read_level $log lk_release]
    set tot [tot::wake_hit [waveform::read [file join $directory $name.dat]] $hit $level $armed]
    puts "note: [format %.1f [expr {$delay * 1e6}]] us: ToT [expr {$tot eq {} ? {spoilt} : [format %.4g $tot]}]"
    return $tot
}

# bisection on the 0.5 us grid, which holds only while the ToT error shrinks monotonically with
# the delay; the search checks the grid point after its result. Hits before arming are never
# counted, so the grid starts after it.
set delays {}
for {set step 0} {$step < 20} {incr step} {
    set delay [expr {2.5e-6 + 0.5e-6 * $step}]
    if {$enable + $delay > $armed} {
        lappend delays $delay
    }
}
# the sweep simulates every grid point for the start-up curve of the datasheet
if {$mode eq "sweep"} {
    set tots {}
    set swept [dict create]
    foreach delay $delays {
        set value [evaluate $delay]
        lappend tots $value
        dict set swept $delay $value
    }
    tot::write_sweep [file join $directory sweep.txt] $delays $tots $settled
    set result [dict create ready [tot::ready $delays $tots $settled $tolerance] tots $swept]
} elseif {[catch {tot::search_ready $delays evaluate $settled $tolerance} result]} {
    puts $result
    exit 1
}
set ready [dict get $result ready]

puts "settled_tot_us = [format %.4g [expr {$settled * 1e6}]]"
puts "lk_error_mv = [format %.4g [expr {($lk_release - $lk_settled) * 1e3}]]"
puts "hits_simulated = [dict size [dict get $result tots]]"
if {$ready eq ""} {
    puts "note: the hit at 12 us is not within 5% of the settled ToT"
    puts "ready_us = 12.5"
} else {
    puts "ready_us = [format %.4g [expr {$ready * 1e6}]]"
}
