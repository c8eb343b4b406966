source [file join [file dirname [info script]] .. scripts wiring.tcl]

set channel [open $env(SIGNOFF_NETLIST)]
set capacitors [wiring::read [read $channel] csa_core]
close $channel

proc femto {farads} {
    return [format %.4g [expr {$farads * 1e15}]]
}

puts "in_wiring_ff = [femto [wiring::total $capacitors in]]"
puts "in_out_ff = [femto [wiring::between $capacitors in out]]"
foreach net {vbp_src vbn_tail krum_tail} {
    puts "${net}_wiring_ff = [femto [wiring::total $capacitors $net]]"
}
puts "lk_park_ff = [femto [expr {[wiring::between $capacitors lk park] + [wiring::between $capacitors lk park_n]}]]"
