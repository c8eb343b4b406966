source [file join [file dirname [info script]] helpers.tcl]
source [file join $project scripts bins.tcl]

# clock rises at 5 ns + k 10 ns up to stop
proc clock_rises {stop} {
    set result {}
    for {set k 0} {5e-9 + $k * 10e-9 < $stop} {incr k} {
        lappend result [expr {5e-9 + $k * 10e-9}]
    }
    return $result
}

# a pulse that starts mid-period at start and lasts clocks periods
proc pulse {start clocks} {
    list $start [expr {$start + $clocks * 10e-9}]
}

# enable high from 1 us, and low again from sleep when given
proc enable_events {{sleep {}}} {
    set events {{0.0 0} {1e-6 1}}
    if {$sleep ne ""} {
        lappend events [list $sleep 0]
    }
    return $events
}

# rd_dout for 256 shifts at the given edges, bin 0 first and msb first
proc readout {bins edges} {
    set events {{0.0 0}}
    set index 0
    foreach count $bins {
        for {set bit 15} {$bit >= 0} {incr bit -1} {
            set edge [lindex $edges $index]
            lappend events [list [expr {$edge - 9.9e-9}] [expr {($count >> $bit) & 1}]]
            incr index
        }
    }
    return $events
}

set thresholds {20 26 32 38 44 50 56 62 68 74 80 86 92 98 104 110}
set clock [clock_rises 50e-6]

test vcd-read "a dump in 1 ns units gives its changes in seconds" -setup {
    set path [makeFile {$date today $end
$timescale 1ns $end
$var wire 1 ! clk $end
$var wire 1 " disc_logic $end
$enddefinitions $end
$dumpvars
0!
x"
$end
#5
1!
#7
1"
#10
0!} dump.vcd]
} -body {
    set events [bins::read_vcd $path]
    lmap name {clk disc_logic} {
        lmap event [dict get $events $name] {format "%.4g %s" {*}$event}
    }
} -result {{{0 0} {5e-09 1} {1e-08 0}} {{0 x} {7e-09 1}}}

test vcd-missing "a missing dump fails" -body {
    bins::read_vcd [file join $cases no_such.vcd]
} -returnCodes error -match glob -result {*missing*}

test vcd-garbled "a change of an undeclared signal fails" -body {
    bins::read_vcd [file join $cases garbled_bins.vcd]
} -returnCodes error -match glob -result {*no change of a declared signal*}

test vcd-no-timescale "a dump without a timescale fails" -body {
    bins::read_vcd [file join $cases timeless_bins.vcd]
} -returnCodes error -match glob -result {*before the timescale*}

test signal-missing "a signal the dump lacks fails" -body {
    bins::signal [dict create clk {{0.0 0}}] rd_dout
} -returnCodes error -match glob -result {*no rd_dout*}

test count-known "a pulse from 12 ns to 52 ns spans the rises at 15, 25, 35 and 45 ns" -body {
    bins::count 12e-9 52e-9 $clock 2e-9
} -result 4

test count-whole "a pulse of 38 periods from mid-period counts 38" -body {
    bins::count {*}[pulse 10e-6 38] $clock 2e-9
} -result 38

test count-guard "an edge 0.5 ns from a clock rise can't be decided" -body {
    bins::count 15.5e-9 60e-9 $clock 2e-9
} -returnCodes error -match glob -result {*within 2 ns of a clock edge*}

test pulses-open "a pulse that never ends fails" -body {
    bins::pulses {{0.0 0} {1e-6 1}}
} -returnCodes error -match glob -result {*does not end*}

test thresholds-order "thresholds out of order fail, whichever pair is swapped" -body {
    list [catch {bins::check_thresholds [lreplace $thresholds 0 1 26 20]}] \
         [catch {bins::check_thresholds [lreplace $thresholds 14 15 110 104]}]
} -result {1 1}

test thresholds-count "fifteen thresholds fail" -body {
    bins::check_thresholds [lrange $thresholds 0 14]
} -returnCodes error -match glob -result {*15 thresholds*}

test expect-edges "a count on T_3 lands in bin 3, one below in bin 2, one above in bin 3" -body {
    set pulses [list [pulse 10e-6 37] [pulse 12e-6 38] [pulse 14e-6 39]]
    lmap hit [bins::expect $pulses $clock [enable_events] $thresholds 2e-9] {dict get $hit bin}
} -result {2 3 3}

test expect-ends "counts on T_0 and T_15 land in bins 0 and 15, and one below T_0 is dropped" -body {
    set pulses [list [pulse 10e-6 19] [pulse 12e-6 20] [pulse 14e-6 110]]
    lmap hit [bins::expect $pulses $clock [enable_events] $thresholds 2e-9] {
        list [dict get $hit fate] [dict get $hit bin]
    }
} -result {{dropped -1} {binned 0} {binned 15}}

test expect-saturate "a pulse of 1080 periods counts 1023 and lands in bin 15" -body {
    set hit [lindex [bins::expect [list [pulse 10e-6 1080]] $clock [enable_events] $thresholds 2e-9] 0]
    list [dict get $hit count] [dict get $hit bin] [dict get [bins::tally [list $hit]] saturated]
} -result {1023 15 1}

test expect-cut "a pulse that enable cuts is not binned" -body {
    set hit [lindex [bins::expect [list [pulse 10e-6 80]] $clock [enable_events 10.4e-6] \
        $thresholds 2e-9] 0]
    list [dict get $hit fate] [dict get $hit count] [bins::expected_bins [list $hit]]
} -result [list cut 40 [lrepeat 16 0]]

test expect-cut-near "enable falling two clocks before the pulse ends fails" -body {
    bins::expect [list [pulse 10e-6 80]] $clock [enable_events 10.78e-6] $thresholds 2e-9
} -returnCodes error -match glob -result {*within 10 clocks*}

test expect-unarmed "a pulse before the logic is armed fails" -body {
    bins::expect [list [pulse 6e-6 40]] $clock [enable_events] $thresholds 2e-9
} -returnCodes error -match glob -result {*armed*}

test expect-asleep "a pulse while enable is low is not binned" -body {
    set hit [lindex [bins::expect [list [pulse 12e-6 40]] $clock [enable_events 11e-6] \
        $thresholds 2e-9] 0]
    dict get $hit fate
} -result asleep

test expected-bins "two hits in bin 3 and one in bin 15 give 2 and 1" -body {
    set pulses [list [pulse 10e-6 38] [pulse 12e-6 41] [pulse 14e-6 200] [pulse 16e-6 10]]
    bins::expected_bins [bins::expect $pulses $clock [enable_events] $thresholds 2e-9]
} -result {0 0 0 2 0 0 0 0 0 0 0 0 0 0 0 1}

set shifts [lrange $clock 4000 4255]

test decode-known "rd_dout read back bin 0 first and msb first" -body {
    set bins {1 2 0 0 3 0 0 0 0 0 0 0 0 0 0 32768}
    bins::decode [readout $bins $shifts] $shifts
} -result {1 2 0 0 3 0 0 0 0 0 0 0 0 0 0 32768}

test decode-short "255 shifts fail" -body {
    bins::decode [readout [lrepeat 16 0] $shifts] [lrange $shifts 0 end-1]
} -returnCodes error -match glob -result {*255 shifting*}

test decode-unknown "an unknown rd_dout fails" -body {
    set events [readout [lrepeat 16 0] $shifts]
    lset events 5 1 x
    bins::decode $events $shifts
} -returnCodes error -match glob -result {*unknown*}

test shift-edges "rd_shift high from 20 us for 256 clocks gives 256 edges from 20.005 us" -body {
    set edges [bins::shift_edges $clock {{0.0 0} {20e-6 1} {22.56e-6 0}}]
    list [llength $edges] [format %.6g [lindex $edges 0]]
} -result {256 2.0005e-05}

test failures-count "a hit one bin off makes two failing bins, in either order" -body {
    set expected {2 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0}
    set read {1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0}
    list [bins::failures $read $expected] [bins::failures $expected $read]
} -result {2 2}

test failures-short "a short list fails" -body {
    bins::failures {1 2 3} [lrepeat 16 0]
} -returnCodes error -match glob -result {*16 bins*}

test failures-garbled "a count that is no number fails" -body {
    bins::failures [lreplace [lrepeat 16 0] 3 3 O] [lrepeat 16 0]
} -returnCodes error -match glob -result {*not a number*}

test overflow-right "overflow low before the saturating hit, high before the readout, low after" -body {
    set hits [bins::expect [list [pulse 10e-6 40] [pulse 12e-6 1100]] $clock [enable_events] \
        $thresholds 2e-9]
    bins::overflow_errors {{0.0 0} {22.3e-6 1} {40.0106e-6 0}} $hits $shifts
} -result 0

test overflow-wrong "overflow stuck low, or high without a saturating hit, is one error" -body {
    set saturating [bins::expect [list [pulse 12e-6 1100]] $clock [enable_events] $thresholds 2e-9]
    set plain [bins::expect [list [pulse 12e-6 40]] $clock [enable_events] $thresholds 2e-9]
    list [bins::overflow_errors {{0.0 0}} $saturating $shifts] \
         [bins::overflow_errors {{0.0 0} {13e-6 1} {40.0106e-6 0}} $plain $shifts]
} -result {1 1}

cleanupTests
