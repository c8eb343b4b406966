source [file join [file dirname [info script]] .. scripts flow.tcl]

set root [pwd]
set work [file join $env(SIGNOFF_DIR) orfs]
set reports [file join $work reports sky130hd cestot_logic base]
set logs [file join $work logs sky130hd cestot_logic base]

# NUM_CORES=2 keeps the flow to two cores beside other runs. Without it the flow takes four cores
# at most: signoff sets OMP_NUM_THREADS to 1, which plain nproc follows, and one thread takes 14
# minutes, while on a loaded machine eight threads spent 411 s of processor time in global
# placement against 16 s for two.
if {[info exists env(NUM_CORES)]} {
    set cores $env(NUM_CORES)
} else {
    set cores [expr {min(4, [exec nproc --all])}]
}

# each run starts from nothing, so that no stale report can stand in for a missing one
file delete -force $work
file mkdir $work
cd $work
set env(TMPDIR) /tmp
set start [clock seconds]
set failed [catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=$cores > [file join $work flow.log] 2>@1
} message]
cd $root
if {$failed} {
    puts "the flow failed, see [file join $work flow.log]: $message"
    exit 1
}
puts "note: the flow took [expr {[clock seconds] - $start}] s on $cores cores"

set route [file join $logs 5_2_route.json]
set finish [file join $logs 6_report.json]
if {[catch {
    set drc [flow::metric $route detailedroute__route__drc_errors]
    set antenna [flow::metric $route detailedroute__antenna__violating__nets]
    set slack [flow::corner_slack [file join $reports 6_corner_slack.rpt]]
    lassign [flow::worst_slack $slack {slow fast}] setup hold
    flow::agree $setup [flow::metric $finish finish__timing__setup__ws] "setup slack"
    flow::agree $hold [flow::metric $finish finish__timing__hold__ws] "hold slack"
} message]} {
    puts "flow reports not read: $message"
    exit 1
}
foreach corner {slow fast} {
    puts "note: $corner corner, setup [dict get $slack $corner setup] ns, hold [dict get $slack $corner hold] ns"
}
puts "note: $drc detailed-route and $antenna antenna violations"
puts "route_violations = [expr {$drc + $antenna}]"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
