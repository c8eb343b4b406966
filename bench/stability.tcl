source [file join [file dirname [info script]] .. scripts loop_gain.tcl]
source [file join [file dirname [info script]] .. scripts ngspice.tcl]
set root [pwd]
set directory $env(SIGNOFF_DIR)

set channel [open $env(SIGNOFF_NETLIST)]
set netlist [read $channel]
close $channel

# the loop is broken at every gate on in, inside a copy of the netlist that signoff supplies, so
# that the loop gain is that of the very devices it judges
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
[loop_gain::control in xafe.xamp.in_loop_gate v.xafe.xamp.vloopz 10 1e9]
.endc
.end"
close $deck

set log [ngspice::run $directory stability.sp]
if {[catch {loop_gain::figures $log} figures]} {
    puts "stability.log: $figures"
    exit 1
}
puts "crossover_mhz = [format %.4g [expr {[dict get $figures crossover_hz] / 1e6}]]"
puts "loop_gain_10hz = [format %.4g [dict get $figures loop_gain_start]]"
puts "phase_margin_deg = [format %.4g [dict get $figures phase_margin_deg]]"
