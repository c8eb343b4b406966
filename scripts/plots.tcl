# draws the datasheet's plots from the bench records of a whole signoff run with gnuplot
source [file join [file dirname [info script]] tot.tcl]

lassign $argv spec_folder output_folder
set tot_folder [file join $spec_folder tot tt]
set channel_file [file join $spec_folder channel tt channel.dat]

# ToT against charge at tt, 0 and 1 nA
set data [open [file join $output_folder tot_curve.dat] w]
foreach leakage {0 1e-09} {
    foreach row [tot::read_manifest [file join $tot_folder manifest.txt]] {
        lassign $row charge row_leakage hit_time file
        if {$row_leakage != $leakage} {
            continue
        }
        set pulse [tot::measure [waveform::read [file join $tot_folder $file]] $hit_time 0.9]
        puts $data "[expr {$charge / 1000.0}] [expr {[dict get $pulse tot] * 1e6}]"
    }
    puts $data "\n"
}
close $data

# amplifier output and disc around the fourth hit of the channel bench
set table [waveform::read $channel_file]
set data [open [file join $output_folder channel_hit.dat] w]
foreach time [dict get $table time] out [dict get $table out] disc [dict get $table disc] {
    if {$time >= 82.2e-6 && $time <= 84.0e-6} {
        puts $data "[expr {$time * 1e6}] $out $disc"
    }
}
close $data

set script [open [file join $output_folder plots.gp] w]
puts $script "set terminal pngcairo size 640,400 font ',10'
set grid
set output '[file join $output_folder tot_curve.png]'
set xlabel 'charge (ke-)'
set ylabel 'ToT (us)'
set key left top
plot '[file join $output_folder tot_curve.dat]' index 0 with linespoints title '0 nA', '' index 1 with linespoints title '1 nA'
set output '[file join $output_folder channel_hit.png]'
set xlabel 'time (us)'
set ylabel 'out (V)'
set y2label 'disc (V)'
set ytics nomirror
set y2tics
plot '[file join $output_folder channel_hit.dat]' using 1:2 with lines title 'out', '' using 1:3 axes x1y2 with lines title 'disc'"
close $script
exec gnuplot [file join $output_folder plots.gp]
