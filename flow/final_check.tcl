# DRC and antenna check of the final layout, run by flow/run.py
read_db $::env(FINAL_ODB)
drt::check_drc -output_file $::env(DRC_REPORT)
check_antennas -report_file $::env(ANTENNA_REPORT)
puts "final check done"
