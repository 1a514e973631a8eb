# One timing corner on the routed netlist and its extracted SPEF, run by flow/run.py
read_liberty $::env(CORNER_LIB)
read_verilog $::env(FINAL_NETLIST)
link_design tap_decode
read_sdc $::env(SDC)
read_spef $::env(FINAL_SPEF)

report_checks -path_delay max -fields {slew cap} -digits 4
report_checks -path_delay min -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_parasitic_annotation

# SETUP CHECKS
# anything printed between the two marks fails the run
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops
puts "check_setup end"
