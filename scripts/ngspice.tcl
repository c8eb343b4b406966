namespace eval ngspice {}

# runs a deck in batch mode inside directory and returns its log; a failed run ends the command,
# because signoff reads a non-zero exit as a failed simulation
proc ngspice::run {directory deck} {
    # the kit's models expect ngspice's hsa compatibility mode
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    set log [file rootname $deck].log
    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        puts "ngspice failed: $message"
        exit 1
    }
    set channel [open [file join $directory $log]]
    set text [read $channel]
    close $channel
    return $text
}
