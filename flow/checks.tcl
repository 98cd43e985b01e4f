# Routing DRC and antennas of the final layout

# A session of its own, because the final report's extraction leaves the checker false shorts and
# minimum-area errors on a layout that is clean when read afresh.
read_db $::env(RESULTS_DIR)/6_final.odb
drt::check_drc -output_file $::env(REPORTS_DIR)/final_drc.rpt
check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.rpt
puts "final checks finished"
