source [file join [file dirname [info script]] helpers.tcl]
source [file join $project scripts reset.tcl]

set log "output_bits = 11\nedges_checked = 68\nunknown_outputs = 3\nreset test finished"

test output-bits "one bit, a 4-bit pair sharing its declaration and a reversed 2-bit range give 11" -setup {
    set source [makeFile {
module small (
  input  logic       clk,
  output logic       ready,  // a comment, with a comma
  output logic [3:0] a, b,
  input  logic [7:0] d,
  output logic [0:1] e
);
endmodule
} small.sv]
} -body {
    reset::output_bits $source small
} -result 11

test output-bits-missing "a module that the file does not hold fails" -setup {
    set source [makeFile "module other (input logic a);\nendmodule" other.sv]
} -body {
    reset::output_bits $source small
} -returnCodes error -match glob -result {*no header*}

test output-bits-parameter "a range that is not two numbers fails rather than reading as one bit" -setup {
    set source [makeFile "module small (output logic \[WIDTH-1:0\] a);\nendmodule" wide.sv]
} -body {
    reset::output_bits $source small
} -returnCodes error -match glob -result {*range not read*}

test read-log "the count of unknown bits comes from its own line" -body {
    dict get [reset::read_log $log] unknown_outputs
} -result 3

test read-log-unfinished "a log without its last line fails" -body {
    reset::read_log [string map {"reset test finished" ""} $log]
} -returnCodes error -match glob -result {*did not run to its end*}

test read-log-no-outputs "a bench that reads no output fails" -body {
    reset::read_log [string map {"output_bits = 11" "output_bits = 0"} $log]
} -returnCodes error -match glob -result {*no outputs*}

test read-log-garbled "a count that is not a number fails" -body {
    set channel [open [file join $cases garbled_reset.log]]
    set text [read $channel]
    close $channel
    reset::read_log $text
} -returnCodes error -match glob -result {*no unknown_outputs*}

test logic-clean "the logic leaves no output unknown" -setup {
    set directory [makeDirectory clean]
} -body {
    reset::unknown_outputs $directory [file join $project rtl cestot_logic.sv]
} -result 0

test logic-planted "a copy whose overflow lacks its reset leaves one bit unknown" -setup {
    set directory [makeDirectory planted]
    file mkdir [file join $directory rtl]
    file copy -force [file join $project rtl cestot_logic.sv] [file join $directory rtl]
    exec patch -s -p1 -d $directory -i [file join $project tests faults overflow_reset.patch]
} -body {
    reset::unknown_outputs $directory [file join $directory rtl cestot_logic.sv]
} -result 1

cleanupTests
