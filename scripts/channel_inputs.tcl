# writes the channel bench's host stimulus and sensor hits into the folder given
source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] channel.tcl]

set folder [lindex $argv 0]
file mkdir $folder
channel::write_stimulus [file join $folder stimulus.txt]
channel::write_hits [file join $folder hits.spice]
