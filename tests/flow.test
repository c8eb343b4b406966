source [file join [file dirname [info script]] helpers.tcl]
source [file join $project scripts flow.tcl]

set slack_report [file join $cases flow_corner_slack.rpt]
set route_metrics [file join $cases flow_route.json]

test metric-drc "the final count of route violations, not an iteration's" -body {
    flow::metric $route_metrics detailedroute__route__drc_errors
} -result 3

test metric-antenna "antenna violations are counted by net" -body {
    flow::metric $route_metrics detailedroute__antenna__violating__nets
} -result 2

test metric-missing-key "a metric that the file lacks fails" -body {
    flow::metric $route_metrics finish__timing__setup__ws
} -returnCodes error -match glob -result {*has no finish__timing__setup__ws*}

test metric-missing-file "a metrics file that is missing fails" -body {
    flow::metric [file join $cases no_such.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*no report*}

test metric-garbled "a metrics file cut short fails" -body {
    flow::metric [file join $cases garbled_route.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*not read*}

test corner-slack "each corner keeps its own setup and hold slack" -body {
    set slack [flow::corner_slack $slack_report]
    list [dict get $slack slow setup] [dict get $slack slow hold] \
        [dict get $slack fast setup] [dict get $slack fast hold]
} -result {0.7862 0.4345 3.8941 0.1058}

test worst-slack "setup is worst at slow and hold at fast" -body {
    flow::worst_slack [flow::corner_slack $slack_report] {slow fast}
} -result {0.7862 0.1058}

test worst-slack-reversed "the worst is found whichever corner holds it" -body {
    flow::worst_slack {slow {setup 2.5 hold -0.2} fast {setup -0.3 hold 0.4}} {slow fast}
} -result {-0.3 -0.2}

test worst-slack-order "the order of the corners does not change the worst" -body {
    flow::worst_slack {fast {setup 2.5 hold -0.2} slow {setup -0.3 hold 0.4}} {slow fast}
} -result {-0.3 -0.2}

test worst-slack-missing-corner "a corner without its slack fails" -body {
    flow::worst_slack {slow {setup 1.0 hold 0.2}} {slow fast}
} -returnCodes error -match glob -result {*at the fast corner*}

test corner-slack-garbled "a slack that is not a number fails" -body {
    flow::corner_slack [file join $cases garbled_corner_slack.rpt]
} -returnCodes error -match glob -result {*not a number: INF*}

test corner-slack-missing "a missing report fails" -body {
    flow::corner_slack [file join $cases no_such.rpt]
} -returnCodes error -match glob -result {*no report*}

test corner-slack-empty "an empty report fails" -setup {
    set empty [makeFile {} empty.rpt]
} -body {
    flow::corner_slack $empty
} -returnCodes error -match glob -result {*empty report*}

test agree "a metric that differs by 2 ps from the corners' worst fails" -body {
    flow::agree 0.7862 0.7882 "setup slack"
} -returnCodes error -match glob -result {*disagrees*}

test agree-rounded "a metric that differs only by rounding passes" -body {
    flow::agree 0.7862 0.786191 "setup slack"
} -result {}

cleanupTests
