source [file join [file dirname [info script]] .. scripts model.tcl]

# records too long for CI, on the model with the parameters that the model bench wrote:
# the ToT curve in 0.5 ke- steps at each corner given, and two hits from 0.5 to 20 us apart
set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv record output
set corners [lrange $argv 2 end]
if {$record ni {curve pileup} || $output eq "" || [llength $corners] == 0} {
    puts "usage: tclsh bench/model_records.tcl curve|pileup OUTPUT CORNER=PARAMETERS ..."
    exit 1
}
file mkdir $output
model::compile $root $output
set hit_time 1e-6

proc draw {path commands} {
    set script [open $path.gp w]
    puts $script "set terminal pngcairo size 640,400 font ',10'\nset grid\nset output '$path'\n$commands"
    close $script
    exec gnuplot $path.gp
}

proc read_card {path} {
    if {![file readable $path]} {
        puts "no model parameters at $path: run the model bench first"
        exit 1
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.model afe cestot_afe_model} $text]
            || ![regexp -line {^\* vdd (\S+)$} $text -> vdd] || ![string is double -strict $vdd]} {
        puts "$path holds no model card and supply"
        exit 1
    }
    return [list $text $vdd]
}

proc tot_of {table vdd hit} {
    set pulse [tot::measure $table $hit [expr {$vdd / 2.0}]]
    if {$pulse eq ""} {
        return {}
    }
    return [dict get $pulse tot]
}

if {$record eq "curve"} {
    set data [open [file join $output tot_curve_model.dat] w]
    foreach pair $corners {
        lassign [split $pair =] corner path
        lassign [read_card $path] card vdd
        set runs {}
        for {set charge 4000} {$charge <= 25000} {incr charge 500} {
            lappend runs [list curve_${corner}_$charge [dict create qhit $charge]]
        }
        set tables [model::simulate $root $output curve_$corner $card $vdd $hit_time 4.5e-6 $runs]
        set points {}
        set tots {}
        puts $data "# $corner: charge (ke-), ToT (us)"
        foreach run $runs {
            set charge [dict get [lindex $run 1] qhit]
            set tot [tot_of [dict get $tables [lindex $run 0]] $vdd $hit_time]
            if {$tot eq ""} {
                puts "the model gave no ToT at $charge e- at $corner"
                exit 1
            }
            lappend points $charge
            lappend tots $tot
            puts $data "[expr {$charge / 1000.0}] [format %.5g [expr {$tot * 1e6}]]"
        }
        puts $data "\n"
        puts "$corner: ToT [format %.4g [expr {[lindex $tots 0] * 1e6}]] to\
            [format %.4g [expr {[lindex $tots end] * 1e6}]] us, INL\
            [format %.3g [tot::inl_pct $points $tots [lindex $tots end]]]% over [llength $points] points"
    }
    close $data
    set plot "set ylabel 'ToT (us)'\nset xlabel 'charge (ke-)'\nset key left top\nplot "
    set index 0
    foreach pair $corners {
        append plot "'[file join $output tot_curve_model.dat]' index $index with lines title '[lindex [split $pair =] 0]', "
        incr index
    }
    draw [file join $output tot_curve_model.png] [string trimright $plot {, }]
    exit 0
}

# pile-up: the second of two equal hits against the same hit alone; a second hit that arrives
# while disc is still high from the first merges with it and has no ToT of its own
set spacings {0.5e-6 1e-6 1.5e-6 2e-6 3e-6 4e-6 5e-6 7e-6 10e-6 15e-6 20e-6}
set data [open [file join $output pileup.dat] w]
foreach pair $corners {
    lassign [split $pair =] corner path
    lassign [read_card $path] card vdd
    foreach charge {4000 15000 25000} {
        set runs [list [list alone_${corner}_$charge [dict create qhit $charge qsecond 0]]]
        foreach spacing $spacings {
            lappend runs [list pair_${corner}_${charge}_[format %.0f [expr {$spacing * 1e9}]] \
                [dict create qhit $charge qsecond $charge tsecond [expr {$hit_time + $spacing}]]]
        }
        set tables [model::simulate $root $output pileup_${corner}_$charge $card $vdd $hit_time 24e-6 $runs]
        set alone [tot_of [dict get $tables alone_${corner}_$charge] $vdd $hit_time]
        puts $data "# $corner, $charge e-: spacing (us), ToT error of the second hit (%), alone [format %.4g [expr {$alone * 1e6}]] us"
        foreach run [lrange $runs 1 end] spacing $spacings {
            set table [dict get $tables [lindex $run 0]]
            set second [expr {$hit_time + $spacing}]
            if {[catch {tot::measure $table $second [expr {$vdd / 2.0}] [expr {$second - 20e-9}]} pulse]
                    || $pulse eq ""} {
                puts "$corner $charge e- [format %.1f [expr {$spacing * 1e6}]] us: merged with the first hit"
                continue
            }
            set error [expr {100.0 * ([dict get $pulse tot] - $alone) / $alone}]
            puts $data "[format %.3g [expr {$spacing * 1e6}]] [format %.4g $error]"
            puts "$corner $charge e- [format %.1f [expr {$spacing * 1e6}]] us: [format %+.2f $error]%"
        }
        puts $data "\n"
    }
}
close $data
set plot "set ylabel 'ToT error of the second hit (%)'\nset xlabel 'hit spacing (us)'\nset logscale x\nset key right bottom\nplot "
set index 0
foreach pair $corners {
    foreach charge {4000 15000 25000} {
        append plot "'[file join $output pileup.dat]' index $index with linespoints title '[lindex [split $pair =] 0] [expr {$charge / 1000}] ke-', "
        incr index
    }
}
draw [file join $output pileup.png] [string trimright $plot {, }]
