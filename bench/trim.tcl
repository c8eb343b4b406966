source [file join [file dirname [info script]] .. scripts ngspice.tcl]
set root [pwd]
set directory $env(SIGNOFF_DIR)
set vth_nominal 1.084
set target 1.100

# the whole search runs in one ngspice run, so that the sample keeps its mismatch draw
set deck [open [file join $directory trim.sp] w]
puts $deck "trim: threshold of one sample before and after trim
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root bench common.spice]
.include [file join $root bench awake.spice]
.include [file join $root spice cestot_afe.spice]
.option num_threads=1
.param thit=1u qhit=0 ileak=0

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

* the timer of an awake channel has run down to vss. Held there during the operating point, it
* keeps the solver out of a held state that a failed operating point left in some samples.
.ic v(xafe.xamp.timer)=0

.control
set num_threads=1
let charges = vector(2)
let peaks = vector(2)
let k = 0
let q = 0
let code = 0
let bit = 8
let step = 0
let trial = 0
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0

* gain from 4 and 16 ke- hits
let charges\[0\] = 4000
let charges\[1\] = 16000
while k lt 2
    let q = charges\[k\]
    alterparam qhit = \$&q
    reset
    tran 1n 1.6u
    meas tran rest find v(xafe.out) at=0.99u
    meas tran lowest min v(xafe.out) from=1u to=1.6u
    let peaks\[k\] = rest - lowest
    let k = k + 1
end
let gain = (peaks\[1\] - peaks\[0\])/12000
echo sample_gain \$&gain

* vth from 40 mV below to 30 mV above the nominal output, 4 mV/us
alterparam qhit = 0
alterparam vth_start = [expr {$target - 0.040}]
alterparam vth_stop = [expr {$target + 0.030}]
alterparam ramp_start = 1u
alterparam ramp_stop = 18.5u

while step lt 6
    if step eq 5
        let trial = code
    else
        if step eq 0
            let trial = 8
        else
            let trial = code + bit
        end
    end
    let b3 = floor(trial/8)
    let b2 = floor(trial/4) - 2*b3
    let b1 = floor(trial/2) - 2*floor(trial/4)
    let b0 = trial - 2*floor(trial/2)
    alterparam trim_bit3 = \$&b3
    alterparam trim_bit2 = \$&b2
    alterparam trim_bit1 = \$&b1
    alterparam trim_bit0 = \$&b0
    reset
    tran 20n 19u 0 20n

    * vth where disc first rises; zero when disc never rises or is already high at the start.
    * The first edge is taken because the hold that it starts lets out drift until disc falls.
    let trip = 0
    meas tran disc_start find v(disc) at=1u
    meas tran trip find v(vth) when v(disc)=0.9 rise=1
    if disc_start gt 0.9
        let trip = 0
    end
    echo step \$&step code \$&trial trip \$&trip

    * a higher code lowers the vth at which disc fires
    if step gt 0
        if step lt 5
            if trip ge $target
                let code = trial
            end
            let bit = bit/2
        end
    end
    let step = step + 1
end
.endc
.end"
close $deck

set log [ngspice::run $directory trim.sp]

if {![regexp {sample_gain (\S+)} $log -> gain] || ![string is double -strict $gain] || $gain <= 0} {
    puts "trim.log has no gain"
    exit 1
}
set steps [regexp -all -inline {step (\d+) code (\S+) trip (\S+)} $log]
if {[llength $steps] != 24} {
    puts "trim.log has [expr {[llength $steps] / 4}] of 6 trip points"
    exit 1
}
foreach {- step code trip} $steps {
    if {$trip < $target - 0.039 || $trip > $target + 0.029} {
        puts "the trip point at code $code lies outside the vth ramp"
        exit 1
    }
    set trips($step) $trip
    set codes($step) $code
}

puts "sample_gain_mv_per_ke = [format %.4g [expr {$gain * 1e6}]]"
puts "trim_code = [format %.0f $codes(5)]"
puts "threshold_untrimmed_e = [format %.5g [expr {($trips(0) - $vth_nominal) / $gain}]]"
puts "threshold_e = [format %.5g [expr {($trips(5) - $vth_nominal) / $gain}]]"
