source [file join [file dirname [info script]] .. scripts reset.tcl]

if {[catch {reset::unknown_outputs $env(SIGNOFF_DIR) [file join [pwd] rtl cestot_logic.sv]} unknown]} {
    puts "reset test failed: $unknown"
    exit 1
}
puts "unknown_outputs = $unknown"
