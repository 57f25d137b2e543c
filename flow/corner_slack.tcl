# trim_sar after the final report (POST_FINAL_REPORT_TCL of flow/config.mk): the routed design
# with its extracted parasitics (6_final.spef) is loaded; write the worst setup (max) and hold (min)
# slack at each corner, in ns, one line each, for flow/run.sh. Every check type counts (setup,
# recovery and the set_max_delay bound on the max side; hold on the min side).
set out [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  puts $out [format "corner %s setup_slack_ns %.4f" $corner $setup]
  puts $out [format "corner %s hold_slack_ns %.4f" $corner $hold]
}
close $out
