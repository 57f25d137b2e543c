# trim_sar after clock tree synthesis (POST_CTS_TCL of flow/config.mk; SKIP_CTS_REPAIR_TIMING = 1).
# The SDC's port budgets count from the registers' mean clock arrival, which exists only once the
# tree is built: read the SDC again with the tree marked built, then do the repair that CTS skipped
# (setup and hold, slow and fast corners, HOLD_SLACK_MARGIN) and legalise what it moved.
# SDC_FILE is unset in this stage, so the path comes as SAR_SDC_FILE.
if { ![info exists ::env(SAR_SDC_FILE)] || ![file readable $::env(SAR_SDC_FILE)] } {
  error "post_cts.tcl: SAR_SDC_FILE is not set or not readable"
}
set ::clock_tree_built 1
log_cmd source $::env(SAR_SDC_FILE)
log_cmd estimate_parasitics -placement
repair_timing_helper
set result [catch { detailed_placement } msg]
if { $result != 0 } {
  error "Detailed placement failed after post-CTS repair: $msg"
}
check_placement -verbose
