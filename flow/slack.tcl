# Worst setup and hold slack of the routed sequencer with one corner's Liberty loaded
read_liberty $env(LIBERTY)
read_verilog $env(RESULTS)/6_final.v
link_design sequencer
read_sdc $env(RESULTS)/6_final.sdc
read_spef $env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "begin check_setup"
check_setup -verbose
puts "end check_setup"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
