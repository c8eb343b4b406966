source [file join [file dirname [info script]] helpers.tcl]
source [file join $project scripts plots.tcl]

# a tot run folder with one 10 ke- hit at 1 us whose disc is high from 1.01 to 1.61 us
proc tot_folder {name high} {
    set folder [makeDirectory $name]
    set rows {}
    for {set i 0} {$i <= 300} {incr i} {
        set time [expr {$i * 1e-8}]
        set disc [expr {$time > 1.005e-6 && $time < 1.605e-6 ? $high : 0.0}]
        lappend rows [list $time 1.1 $disc 1.084]
    }
    write_table [file join $folder hit.dat] {time out disc vth} $rows
    set channel [open [file join $folder manifest.txt] w]
    puts $channel "10000 0 1e-6 hit.dat"
    close $channel
    return $folder
}

test tot-curve "a 10 ke- hit of 0.6 us, in ke- and us" -body {
    set curves [plots::tot_curve [tot_folder full 1.8] 1.8]
    lmap point [dict get $curves 0] {lmap value $point {format %.3g $value}}
} -result {{10 0.6}}

test tot-curve-level "disc that stays under half the supply gives no ToT" -body {
    plots::tot_curve [tot_folder low 0.8] 1.8
} -returnCodes error -match glob -result {*no ToT for 10000*}

test sweep-read "delays, ToTs, a spoilt hit and errors" -body {
    set path [makeFile "# signoff sim bench/startup_curve.toml startup_sweep --corner tt on commit 0123abc, working tree clean
delay_us tot_us error_pct
5.5 0.8566 0.12
6 spoilt 100" sweep.txt]
    plots::read_sweep $path
} -result {{5.5 0.8566 0.12} {6 spoilt 100}}

test sweep-garbled "a row without its error fails" -body {
    plots::read_sweep [file join $cases garbled_sweep.txt]
} -returnCodes error -match glob -result {*line 4*}

test sweep-unnamed "a table that does not name its run fails" -body {
    plots::read_sweep [makeFile "delay_us tot_us error_pct\n5.5 0.8566 0.12" unnamed.txt]
} -returnCodes error -match glob -result {*does not name its run*}

test sweep-missing "no table fails" -body {
    plots::read_sweep [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {*missing*}

test sweep-write "errors against settled in percent, above and below it" -body {
    set path [tot::write_sweep [makeFile {} written.txt] {5.5e-6 6e-6 6.5e-6} {1.02e-6 0.97e-6 {}} 1e-6]
    set channel [open $path]
    set text [read $channel]
    close $channel
    string trim $text
} -result "delay_us tot_us error_pct\n5.5 1.02 2\n6 0.97 3\n6.5 spoilt 100"

test sweep-write-short "a ToT missing from the sweep fails" -body {
    tot::write_sweep [makeFile {} short.txt] {5.5e-6 6e-6} {1e-6} 1e-6
} -returnCodes error -match glob -result {*one ToT for each delay*}

cleanupTests
