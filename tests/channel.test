source [file join [file dirname [info script]] helpers.tcl]
source [file join $project scripts waveform.tcl]
source [file join $project scripts channel.tcl]

# rd_dout as a waveform: each bit held for one clock from the read start
proc readout_waveform {bins} {
    set times {0}
    set values {0}
    set time [expr {$channel::read_ns * 1e-9}]
    foreach count $bins {
        for {set bit 15} {$bit >= 0} {incr bit -1} {
            set value [expr {(($count >> $bit) & 1) * 1.8}]
            lappend times [expr {$time + 0.2e-9}] [expr {$time + 9.8e-9}]
            lappend values $value $value
            set time [expr {$time + 10e-9}]
        }
    }
    return [list $times $values]
}

test thresholds-midway "thresholds sit mid-way between the typical counts" -body {
    lrange [channel::thresholds {20 40 60 80 100 120}] 0 7
} -result {10 30 50 70 90 110 220 270}

test thresholds-range "a threshold beyond 10 bits fails" -body {
    channel::thresholds {20 40 60 80 100 900}
} -returnCodes error -match glob -result {*10 bits*}

test stream-order "the stream holds 166 bits, T_0 msb first and krum last" -body {
    set stream [channel::config_stream [concat 512 [lrepeat 15 0]] 0 1]
    list [llength $stream] [lindex $stream 0] [lindex $stream 9] [lindex $stream end]
} -result {166 1 0 1}

test decode-bins "bins read back from rd_dout, bin 0 first and msb first" -body {
    set bins {1 2 0 0 3 0 0 0 0 0 0 0 0 0 0 32768}
    lassign [readout_waveform $bins] times values
    channel::decode $times $values 0.9
} -result {1 2 0 0 3 0 0 0 0 0 0 0 0 0 0 32768}

test decode-short "a record that ends before the readout fails" -body {
    channel::decode {0 1e-6} {0 0} 0.9
} -returnCodes error -match glob -result {*outside the record*}

test bin-errors "a hit one bin off costs two errors, a missing hit one" -body {
    list [channel::bin_errors {1 1 0} {1 0 1}] [channel::bin_errors {1 0 0} {1 1 0}]
} -result {2 1}

test bin-of "a count lands in the highest bin whose threshold it reaches" -body {
    list [channel::bin_of 9 {10 30 50}] [channel::bin_of 30 {10 30 50}] [channel::bin_of 49 {10 30 50}]
} -result {-1 1 1}

set thresholds [channel::thresholds {26 42 57 78 99 125}]
set clean {1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0}

test job-clean "six hits in six bins in charge order are no error" -body {
    channel::job_errors $clean {26 42 57 78 99 125} $thresholds 0
} -result 0

test job-extra "an extra count is an error" -body {
    channel::job_errors {2 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0} {26 42 57 78 99 125} $thresholds 0
} -result 1

test job-order "ToTs out of charge order are errors, whichever pair is swapped" -body {
    list [channel::job_errors $clean {42 26 57 78 99 125} $thresholds 0] \
         [channel::job_errors $clean {26 42 57 78 125 99} $thresholds 0]
} -result {1 1}

test job-edge "a ToT one clock from its threshold may land on either side" -body {
    channel::job_errors {1 0 2 1 1 1 0 0 0 0 0 0 0 0 0 0} {26 49 57 78 99 125} $thresholds 0
} -result 0

test job-missing "a hit read in a far bin is one error" -body {
    channel::job_errors {1 1 0 1 1 1 0 0 0 0 1 0 0 0 0 0} {26 42 57 78 99 125} $thresholds 0
} -result 1

test job-overflow "overflow is an error" -body {
    channel::job_errors $clean {26 42 57 78 99 125} $thresholds 1
} -result 1

test host-deck "the host clocks at 100 MHz and reads the stimulus file it is given" -body {
    set text [channel::host_deck run/stimulus.txt]
    list [regexp {freq_array=\[100e6 100e6\]} $text] [regexp {input_file="run/stimulus.txt"} $text] \
        [regexp {ahost \[rst_n enable cfg_shift cfg_din rd_shift\] host} $text]
} -result {1 1 1}

cleanupTests
