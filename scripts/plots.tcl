source [file join [file dirname [file normalize [info script]]] tot.tcl]
source [file join [file dirname [file normalize [info script]]] toml.tcl]

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# charge (ke-) and ToT (us) of each hit of a tot run folder, by leakage
proc plots::tot_curve {folder vdd} {
    set curves [dict create]
    foreach row [tot::read_manifest [file join $folder manifest.txt]] {
        lassign $row charge leakage hit_time file
        set pulse [tot::measure [waveform::read [file join $folder $file]] $hit_time [expr {$vdd / 2.0}]]
        if {$pulse eq ""} {
            error "$folder: no ToT for $charge e- at $leakage A"
        }
        dict lappend curves $leakage [list [expr {$charge / 1000.0}] [expr {[dict get $pulse tot] * 1e6}]]
    }
    return $curves
}

# the start-up table that make startup-curve leaves: its run, then delay, ToT and error
proc plots::read_sweep {path} {
    if {![file readable $path]} {
        error "start-up table $path is missing: run make startup-curve"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![regexp {^# .* on commit \S+, working tree (clean|modified)$} [lindex $lines 0]]} {
        error "$path does not name its run on its first line"
    }
    if {[regexp -all -inline {\S+} [lindex $lines 1]] ne {delay_us tot_us error_pct}} {
        error "$path has no column names delay_us tot_us error_pct"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields delay tot error
        if {[llength $fields] != 3 || ![string is double -strict $delay] || ![string is double -strict $error]
                || !([string is double -strict $tot] || $tot eq "spoilt")} {
            error "$path line $number: expected a delay, a ToT or spoilt, and an error"
        }
        lappend rows [list $delay $tot $error]
    }
    if {$rows eq ""} {
        error "$path holds no points"
    }
    return $rows
}

proc plots::write_data {path blocks} {
    set channel [open $path w]
    foreach block $blocks {
        foreach row $block {
            puts $channel [join $row " "]
        }
        puts $channel "\n"
    }
    close $channel
}

proc plots::draw {spec_folder output_folder sweep_path} {
    variable root
    file mkdir $output_folder
    set configuration [toml::read_with_includes signoff/cestot.toml $root]
    set corners {}
    foreach corner [dict get $configuration corner] {
        dict set corners [dict get $corner name] [dict get $corner vdd]
    }

    # ToT against charge at each corner, 0 and 1 nA
    set blocks {}
    set titles {}
    foreach name {tt ss ff} {
        set curves [tot_curve [file join $spec_folder tot $name] [dict get $corners $name]]
        foreach leakage [lsort -real [dict keys $curves]] {
            lappend blocks [lsort -real -index 0 [dict get $curves $leakage]]
            lappend titles "$name, [expr {$leakage == 0 ? 0 : [format %.3g [expr {$leakage * 1e9}]]}] nA"
        }
    }
    write_data [file join $output_folder tot_curve.dat] $blocks
    set series {}
    set index 0
    foreach title $titles {
        set colour [lindex {#1f77b4 #1f77b4 #d62728 #d62728 #2ca02c #2ca02c} $index]
        set dash [expr {$index % 2 ? "dt 2" : "dt 1"}]
        lappend series "'[file join $output_folder tot_curve.dat]' index $index with linespoints lc rgb '$colour' $dash pt 7 ps 0.6 title '$title'"
        incr index
    }

    # output noise at tt
    set blocks {}
    foreach leakage {0na 1na} {
        set spectrum [waveform::read [file join $spec_folder noise tt spectrum_$leakage.dat]]
        lappend blocks [lmap frequency [dict get $spectrum frequency] density [dict get $spectrum density] {
            list $frequency [expr {$density * 1e9}]
        }]
    }
    write_data [file join $output_folder noise_spectrum.dat] $blocks

    # start-up: every grid point, spoilt hits at the top
    set rows [read_sweep $sweep_path]
    write_data [file join $output_folder startup_curve.dat] [list \
        [lmap row $rows {expr {[lindex $row 1] eq "spoilt" ? [continue] : [list [lindex $row 0] [lindex $row 2]]}}] \
        [lmap row $rows {expr {[lindex $row 1] eq "spoilt" ? [list [lindex $row 0] 6] : [continue]}}]]
    set spoilt [llength [lmap row $rows {expr {[lindex $row 1] eq "spoilt" ? 1 : [continue]}}]]
    set arming [expr {$tot::arming_delay * 1e6}]

    set script [open [file join $output_folder plots.gp] w]
    puts $script "set terminal pngcairo size 640,400 font ',10'
set grid
set output '[file join $output_folder tot_curve.png]'
set xlabel 'charge (ke-)'
set ylabel 'ToT (us)'
set key left top
plot [join $series {, }]

set output '[file join $output_folder noise_spectrum.png]'
set logscale xy
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'output noise (nV/sqrt(Hz))'
set key right top
plot '[file join $output_folder noise_spectrum.dat]' index 0 with lines lw 2 title 'tt, 0 nA', '' index 1 with lines lw 2 dt 2 title 'tt, 1 nA'

set output '[file join $output_folder startup_curve.png]'
unset logscale
set format x '%g'
set xlabel 'hit time after enable (us)'
set ylabel 'ToT error against settled (%)'
set xrange \[4.5:12.5\]
set yrange \[0:6.5\]
set arrow from $arming, graph 0 to $arming, graph 1 nohead dt 3
set label 'armed' at [expr {$arming + 0.1}], graph 0.92
set key right top
plot '[file join $output_folder startup_curve.dat]' index 0 with linespoints pt 7 title 'tt, 1 nA, 15 ke-', 5 with lines dt 2 lc rgb 'black' title 'tolerance 5%'[expr {$spoilt ? ", '' index 1 with points pt 2 ps 1.5 title 'spoilt hit'" : ""}]"
    close $script
    exec gnuplot [file join $output_folder plots.gp]
}

# amplifier output and disc around the fourth hit of the channel bench
proc plots::channel_hit {spec_folder output_folder} {
    set table [waveform::read [file join $spec_folder channel tt channel.dat]]
    set data [open [file join $output_folder channel_hit.dat] w]
    foreach time [dict get $table time] out [dict get $table out] disc [dict get $table disc] {
        if {$time >= 82.2e-6 && $time <= 84.0e-6} {
            puts $data "[expr {$time * 1e6}] $out $disc"
        }
    }
    close $data
    set script [open [file join $output_folder channel_hit.gp] w]
    puts $script "set terminal pngcairo size 640,400 font ',10'
set grid
set output '[file join $output_folder channel_hit.png]'
set xlabel 'time (us)'
set ylabel 'out (V)'
set y2label 'disc (V)'
set ytics nomirror
set y2tics
plot '[file join $output_folder channel_hit.dat]' using 1:2 with lines title 'out', '' using 1:3 axes x1y2 with lines title 'disc'"
    close $script
    exec gnuplot [file join $output_folder channel_hit.gp]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: plots.tcl SPEC_FOLDER OUTPUT_FOLDER STARTUP_TABLE"
        exit 1
    }
    lassign $argv spec_folder output_folder sweep_path
    if {[catch {plots::draw $spec_folder $output_folder $sweep_path; plots::channel_hit $spec_folder $output_folder} message]} {
        puts stderr $message
        exit 1
    }
}
