* A flip-flop whose output is named Y
.SUBCKT qu_hv_x_dff D CLK RESET_N Y VDD VSS
xmn_pass slave CLK D VSS sg13_hv_nmos w=0.74u l=0.45u
xmn_hold slave_n slave VSS VSS sg13_hv_nmos w=0.74u l=0.45u
xmn_q Y slave_n VSS VSS sg13_hv_nmos w=0.74u l=0.45u
.ENDS
