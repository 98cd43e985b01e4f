# Timing of the routed sequencer at each corner, on the final extraction

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    report_checks -corner $corner -path_delay $delay -group_path_count 1000 -endpoint_path_count 1 \
      -format full -digits 3 > $::env(REPORTS_DIR)/final_${check}_${corner}.rpt
  }
}
