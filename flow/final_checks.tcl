# Corner slack, antennas and unrouted nets after extraction

set report [open $::env(REPORTS_DIR)/6_flow_checks.rpt w]

# Report worst slack one corner at a time
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -max -corner $corner]
    set hold  [sta::worst_slack -min -corner $corner]
    puts $report "corner $corner setup_slack_ns [format %.4f $setup] hold_slack_ns [format %.4f $hold]"
}

# Count antenna violations on the filled layout
puts $report "antenna_nets [check_antennas]"

# Count signal nets with two or more pins and no wire
set unrouted 0
set signal_nets 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} {
        continue
    }
    incr signal_nets
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts $report "signal_nets $signal_nets"
puts $report "unrouted_nets $unrouted"
close $report
