source [file join [file dirname [info script]] helpers.tcl]
source [file join $project scripts datasheet.tcl]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set gain_row {name charge_gain figure gain.gain_mv_per_ke min 10 max 16 unit mV/ke-}
set enc_row {name enc figure noise.enc_e max 180 unit {e- rms}}
set corners {{name tt} {name ss} {name ff}}

# configuration
test toml-rows "tables, arrays of tables, strings, numbers, booleans, arrays and inline tables" -body {
    set document [toml::parse {
include = "limits.toml"   # the locked part
[models]
no_liberty = "a # in a string"
[[spec]]
name = "rest_margin"
min = 12.6
stretch = true
at = {temp = [0, 70]}
corners = ["tt", "ss"]
[[spec]]
name = "enc"
max = 1_80
}]
    list [dict get $document include] [dict get $document models no_liberty] \
        [lmap spec [dict get $document spec] {dict get $spec name}] \
        [dict get [lindex [dict get $document spec] 0] at temp] \
        [dict get [lindex [dict get $document spec] 0] stretch] \
        [dict get [lindex [dict get $document spec] 1] max]
} -result {limits.toml {a # in a string} {rest_margin enc} {0 70} 1 180}

test toml-garbled "a value followed by a stray word fails" -body {
    toml::read [file join $cases garbled_config.toml]
} -returnCodes error -match glob -result {*line 4*unexpected 'mV'*}

test toml-missing "a missing configuration fails" -body {
    toml::read [file join $cases no_such.toml]
} -returnCodes error -match glob -result {*missing*}

# values
test values-read "two corners of one row" -body {
    set path [write_text [makeFile {} values.csv] "row,where,value,unit,netlist\ncharge_gain,tt,12.1,mV/ke-,schematic\ncharge_gain,\"tt, sigma of 30 samples\",62.4,e- rms,schematic\n"]
    datasheet::read_values $path
} -result {charge_gain {tt 12.1 {tt, sigma of 30 samples} 62.4}}

test values-garbled "a value that is no number fails" -body {
    datasheet::read_values [file join $cases garbled_values.csv]
} -returnCodes error -match glob -result {*'twelve'*not a number*}

test values-missing "no values.csv fails" -body {
    datasheet::read_values [file join $cases no_such.csv]
} -returnCodes error -match glob -result {*no values*}

test values-columns "other columns fail" -body {
    datasheet::read_values [write_text [makeFile {} columns.csv] "row,value\ncharge_gain,12.1\n"]
} -returnCodes error -match glob -result {*unexpected columns*}

test where-forms "corner, temperature, statistic and sample" -body {
    lmap where {tt {ss temp=70} {tt, sigma of 30 samples} {tt sample 8}} {datasheet::parse_where $where}
} -result {{tt {} {} {}} {ss 70 {} {}} {tt {} sigma {}} {tt {} {} 8}}

test where-other "a condition other than the temperature fails" -body {
    datasheet::parse_where {tt vdd=1.6}
} -returnCodes error -match glob -result {*other than the temperature*}

test where-both "a sample at a temperature" -body {
    datasheet::parse_where {ss temp=0 sample 3}
} -result {ss 0 {} 3}

# judging
test limit-forms "range, bounds, stretch and none" -body {
    list [datasheet::limit_text $gain_row] [datasheet::limit_text $enc_row] \
        [datasheet::limit_text {min 0.6 unit us stretch 1}] [datasheet::limit_text {stretch 1}]
} -result {{10 to 16 mV/ke-} {at most 180 e- rms} {at least 0.6 us, stretch} {no limit, stretch}}

test description-forms "the generator's text for a listed locked row, the row's own otherwise" -body {
    list [datasheet::description {name tot_inl about {ToT integral nonlinearity}}] \
        [datasheet::description {name enc about {ENC at the discriminator input}}]
} -result {{ToT integral nonlinearity over 4 to 25 ke- in 0.75 ke- steps, the worse of 0 and 1 nA, largest distance from the least-squares line through the ToT points, in % of the ToT at 25 ke- (transistors)} {ENC at the discriminator input}}

test description-missing "a row without a description fails" -body {
    datasheet::description $enc_row
} -returnCodes error -match glob -result {*about*}

test worst-max "the larger value is the worse under a maximum, either order" -body {
    list [datasheet::worst $enc_row {tt 178.8 ff 196.5}] [datasheet::worst $enc_row {ff 196.5 tt 178.8}]
} -result {{ff 196.5} {ff 196.5}}

test worst-range "the value nearer its bound is the worse in a range, either order" -body {
    list [datasheet::worst $gain_row {ss 10.4 ff 14.06}] [datasheet::worst $gain_row {ff 14.06 ss 10.4}]
} -result {{ss 10.4} {ss 10.4}}

test status-forms "met, unmet, partly run, not run, missed stretch" -body {
    list [datasheet::status $enc_row {tt 178 ss 170 ff 179} $corners] \
        [datasheet::status $enc_row {tt 178 ss 170 ff 196.5} $corners] \
        [datasheet::status $enc_row {tt 178} $corners] \
        [datasheet::status $enc_row {} $corners] \
        [datasheet::status [dict set enc_row stretch 1] {tt 178 ss 170 ff 196.5} $corners]
} -result {met unmet {partly run} {not run} {missed, stretch}}

test status-temperature "a row at two temperatures needs both" -body {
    set row {name rest_margin min 12.6 at {temp {0 70}} corners tt}
    list [datasheet::status $row {{tt temp=0} 13.1 {tt temp=70} 12.9} $corners] \
        [datasheet::status $row {{tt temp=0} 13.1 {tt temp=70} 11.0} $corners] \
        [datasheet::status $row {{tt temp=0} 13.1} $corners]
} -result {met unmet {partly run}}

test cell-samples "the worst sample and its number, either order" -body {
    set row {name startup_mismatch max 5 samples 10}
    list [lindex [datasheet::cell $row {{tt sample 1} 2.09 {tt sample 8} 3.45} tt {}] 1] \
        [lindex [datasheet::cell $row {{tt sample 8} 3.45 {tt sample 1} 2.09} tt {}] 1]
} -result {{3.45 (sample 8)} {3.45 (sample 8)}}

test pending-reasons "the reason of a row of this configuration only" -body {
    set path [write_text [makeFile {} pending] "cestot:spec:enc   196.5 e- at ff\ncsa_core:spec:charge_gain   tool: other\nfault_logic   not built yet\n"]
    set reasons [datasheet::read_pending $path cestot]
    list [datasheet::pending_reason $reasons enc] [datasheet::pending_reason $reasons charge_gain]
} -result {{196.5 e- at ff} {}}

# sources
test source-names "model and logic benches by name" -body {
    list [datasheet::bench_source model {}] [datasheet::bench_source bins {}] [datasheet::bench_source flow {}]
} -result {model logic logic}

test source-views "a deck through the analog channel sees the drawn core, a command bench without it does not" -body {
    set configuration [dict create \
        cell {{name csa_core layout core.gds} {name disc}} \
        bench {{name gain deck bench/gain.sp} {name alone command x cell disc}}]
    list [datasheet::bench_source gain $configuration] [datasheet::bench_source alone $configuration] \
        [datasheet::bench_source absent $configuration]
} -result {{extracted core} schematic {}}

# logic and pins
test logic-counts "clock counts of the wake sequence" -body {
    set path [write_text [makeFile {} logic.sv] "  localparam int         CONFIG_BITS = 166;\n  localparam logic \[8:0\] BOOST_CLOCKS = 9'd150;\n  localparam logic \[8:0\] PARK_CLOCKS = 9'd200;\n  localparam logic \[8:0\] ARM_CLOCKS = 9'd500;\n"]
    datasheet::read_logic $path
} -result {CONFIG_BITS 166 BOOST_CLOCKS 150 PARK_CLOCKS 200 ARM_CLOCKS 500}

test logic-missing "logic without an arming count fails" -body {
    datasheet::read_logic [write_text [makeFile {} short.sv] "localparam int CONFIG_BITS = 166;\n"]
} -returnCodes error -match glob -result {*no BOOST_CLOCKS*}

test wake-times "edges and times at 100 MHz behind a two-flop synchroniser" -body {
    datasheet::wake_events {BOOST_CLOCKS 150 PARK_CLOCKS 200 ARM_CLOCKS 500}
} -result {{{pd falls and boost rises} 3 0.03} {{boost falls} 153 1.53} {{park falls, the park switches open} 203 2.03} {{armed, disc edges counted} 503 5.03}}

test wake-arming "the arming time matches the benches' arming delay" -body {
    source [file join $project scripts tot.tcl]
    set counts [datasheet::read_logic [file join $project rtl cestot_logic.sv]]
    expr {abs([lindex [lindex [datasheet::wake_events $counts] end] 2] * 1e-6 - $tot::arming_delay) < 1e-12}
} -result 1

test ports-continued "ports over a continuation line" -body {
    set path [write_text [makeFile {} block.spice] ".subckt block a b\n+ c0 d\nm1 a b c d x\n.ends block\n"]
    datasheet::ports $path block
} -result {a b c0 d}

test ports-missing "a netlist without the subcircuit fails" -body {
    datasheet::ports [write_text [makeFile {} other.spice] ".subckt other a\n.ends\n"] block
} -returnCodes error -match glob -result {*no subcircuit block*}

test pins-manual "the manual lists every port of both levels" -body {
    set channel [open [file join $project scripts datasheet_manual.md]]
    set manual [read $channel]
    close $channel
    datasheet::check_pins $manual
} -result {}

test pins-missing "a manual that leaves out a pin fails" -body {
    datasheet::check_pins "## Pins of cestot_channel\n\n| pin | x |\n|---|---|\n| clk | y |\n"
} -returnCodes error -match glob -result {*not its ports*}

# run inputs against a commit
proc report_with {digest} {
    write_text [makeFile {} report.json] "{\"inputs\": {\"Makefile\": \"$digest\", \"build/netlist/disc.spice\": \"0\"}}"
}

test inputs-match "a recorded digest of the committed file matches" -body {
    package require sha256
    set digest [sha2::sha256 -hex [exec git -C $project show HEAD:Makefile]\n]
    datasheet::changed_inputs [report_with $digest] HEAD
} -result {{} 1}

test inputs-differ "another digest is a changed input" -body {
    datasheet::changed_inputs [report_with [string repeat 0 64]] HEAD
} -result {Makefile 1}

test inputs-missing "no report fails" -body {
    datasheet::changed_inputs [file join $cases no_such.json] HEAD
} -returnCodes error -match glob -result {*no report*}

test wrap-paragraph "words wrap at the width and tables stay whole" -body {
    datasheet::wrap "one two three four\n\n| a | b c d e f |" 9
} -result "one two\nthree\nfour\n\n| a | b c d e f |"

test wrap-code "a code span is not broken" -body {
    datasheet::wrap "run `make a b` now" 8
} -result "run\n`make a b`\nnow"

cleanupTests
