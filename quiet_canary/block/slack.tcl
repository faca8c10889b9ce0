read_liberty $::env(SLACK_LIB)
read_verilog $::env(SLACK_NETLIST)
link_design $::env(SLACK_TOP)
read_sdc $::env(SLACK_SDC)
read_spef $::env(SLACK_SPEF)

set_propagated_clock [all_clocks]

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_checks -path_delay max -digits 3 -fields {slew cap input_pins}
report_checks -path_delay min -digits 3
report_check_types -max_slew -max_capacitance -violators
