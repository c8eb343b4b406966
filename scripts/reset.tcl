namespace eval reset {
    variable testbench [file join [file dirname [file dirname [file normalize [info script]]]] \
        tests logic reset_tb.sv]
}

# output bits declared in the ANSI header of module in source
proc reset::output_bits {source module} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    regsub -all {//[^\n]*} $text {} text
    if {![regexp "\\mmodule\\s+$module\\s*\\((\[^;\]*)\\)\\s*;" $text -> header]} {
        error "$source has no header of module $module"
    }

    set bits 0
    set direction ""
    set width 1
    foreach declaration [split $header ,] {
        set declaration [string trim $declaration]
        if {[regexp {^(input|output|inout)\M\s*(.*)$} $declaration -> direction rest]} {
            set width 1
            if {[regexp {\[\s*(\d+)\s*:\s*(\d+)\s*\]} $rest -> high low]} {
                set width [expr {abs($high - $low) + 1}]
            } elseif {[string first \[ $rest] >= 0} {
                error "port range not read in $module: $declaration"
            }
        } elseif {$direction eq ""} {
            error "port without a direction in $module: $declaration"
        }
        if {$direction eq "output"} {
            incr bits $width
        }
    }
    return $bits
}

# figures of the test bench's log, as a dict
proc reset::read_log {text} {
    set result {}
    foreach name {output_bits edges_checked unknown_outputs} {
        if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
            error "the reset test printed no $name"
        }
        dict set result $name $value
    }
    if {![regexp -line {^reset test finished$} $text]} {
        error "the reset test did not run to its end"
    }
    if {[dict get $result output_bits] == 0} {
        error "the reset test found no outputs to read"
    }
    if {[dict get $result edges_checked] == 0} {
        error "the reset test checked no clock edge"
    }
    return $result
}

# builds and runs the test bench on source inside directory, and returns its log
proc reset::run {directory source} {
    variable testbench
    set program [file join $directory reset_tb.vvp]
    exec iverilog -g2012 -o $program $source $testbench 2>@1
    set text [exec vvp -n $program 2>@1]
    set channel [open [file join $directory reset_tb.log] w]
    puts $channel $text
    close $channel
    return $text
}

# output bits of cestot_logic in source that are unknown after the first clock of reset
proc reset::unknown_outputs {directory source} {
    set result [read_log [run $directory $source]]
    set declared [output_bits $source cestot_logic]
    if {[dict get $result output_bits] != $declared} {
        error "the reset test reads [dict get $result output_bits] output bits, the module has $declared"
    }
    return [dict get $result unknown_outputs]
}
