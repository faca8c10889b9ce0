current_design qu_hv_central

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_input_delay  2.0 -clock clk [get_ports rst_n]
# rst_n is asserted at any time and released through qu_hv_rstsync_1
set_false_path -from [get_ports rst_n]
# req has no phase to clk; qu_hv_sync2_1 takes it
set_false_path -from [get_ports req]
set_output_delay 2.0 -clock clk [all_outputs]
set_driving_cell -lib_cell qu_hv_inv_1 -pin Y [all_inputs]
set_load 0.012 [all_outputs]
