# worst setup and hold slack of each corner, for the flow bench
set channel [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $channel "corner $corner"
  puts $channel "worst slack max [format %.4f [worst_slack -corner $corner -max]]"
  puts $channel "worst slack min [format %.4f [worst_slack -corner $corner -min]]"
}
close $channel
