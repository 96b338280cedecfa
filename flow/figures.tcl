# worst slack of each corner on the extracted routing
set channel [open $::env(RESULTS_DIR)/figures.txt w]
foreach corner $::env(CORNERS) {
    puts $channel "setup_slack_ns $corner [sta::worst_slack -max -corner $corner]"
    puts $channel "hold_slack_ns $corner [sta::worst_slack -min -corner $corner]"
}
close $channel
