# loop gain of the amplifier by double injection (voltage and current) at the gates on in,
# in a copy of the netlist that signoff supplies, so the loop is broken in the very devices it judges
set root [pwd]
set directory $env(SIGNOFF_DIR)

set channel [open $env(SIGNOFF_NETLIST)]
set netlist [read $channel]
close $channel

# break every gate on in inside csa_core
set lines {}
set inside 0
set broken 0
foreach line [split $netlist \n] {
    if {[regexp -nocase {^\.subckt\s+csa_core\s} $line]} {
        set inside 1
    } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
        if {$broken == 0} {
            error "no transistor in csa_core has its gate on in"
        }
        lappend lines "vloopz in_loop_gate in dc 0 ac {vz_ac}" "iloopz 0 in dc 0 ac {iz_ac}"
        set inside 0
    } elseif {$inside && [regexp -nocase {^x\S+\s+\S+\s+in\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet} $line]} {
        set fields [regexp -all -inline {\S+} $line]
        set line [join [lreplace $fields 2 2 in_loop_gate] " "]
        incr broken
    }
    lappend lines $line
}
if {$broken == 0} {
    error "csa_core is missing from $env(SIGNOFF_NETLIST)"
}
set channel [open [file join $directory loop_cells.spice] w]
puts $channel [join $lines \n]
close $channel

set deck [open [file join $directory stability.sp] w]
puts $deck "stability: loop gain of the amplifier with the sensor and the discriminator load
.include $env(SIGNOFF_HEADER)
.include [file join $directory loop_cells.spice]
.include [file join $root bench common.spice]
.include [file join $root bench awake.spice]
.include [file join $root spice cestot_afe.spice]
.option num_threads=1
.param thit=1 qhit=0 ileak=0 vz_ac=1 iz_ac=0

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

.control
set num_threads=1
ac dec 40 10 1e9
let forward = v(xafe.xamp.in_loop_gate)
let tv = -v(xafe.xamp.in)/forward
alterparam vz_ac=0
alterparam iz_ac=1
reset
ac dec 40 10 1e9

* current from in into the gates enters vloopz at its negative terminal
let into_gates = -i(v.xafe.xamp.vloopz)
let ti = -(1 - into_gates)/into_gates
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
meas ac crossover_hz when magnitude=1 fall=last
meas ac phase_at_crossover find phase at=crossover_hz
meas ac loop_gain_10khz find magnitude at=10e3
let phase_margin_deg = 180 + phase_at_crossover
print phase_margin_deg
.endc
.end"
close $deck

# the kit's models expect ngspice's hsa compatibility mode
set channel [open [file join $directory .spiceinit] w]
puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $channel

cd $directory
if {[catch {exec ngspice -b stability.sp > stability.log 2>@1} message]} {
    puts "ngspice failed: $message"
    exit 1
}
set channel [open [file join $directory stability.log]]
set log [read $channel]
close $channel
foreach {name pattern} {crossover_mhz {crossover_hz\s+=\s+(\S+)} loop_gain_10khz {loop_gain_10khz\s+=\s+(\S+)} phase_margin_deg {phase_margin_deg = (\S+)}} {
    if {![regexp $pattern $log -> value] || ![string is double -strict $value]} {
        puts "stability.log has no $name"
        exit 1
    }
    if {$name eq "crossover_mhz"} {
        set value [expr {$value / 1e6}]
    }
    puts "$name = [format %.4g $value]"
}
