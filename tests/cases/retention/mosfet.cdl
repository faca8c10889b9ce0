* A flip-flop with a bare MOSFET line instead of a kit subcircuit
.SUBCKT qu_hv_x_dff D CLK RESET_N Q VDD VSS
xmn_pass slave CLK D VSS sg13_hv_nmos w=0.74u l=0.45u
m_hold slave_n slave VSS VSS sg13_hv_nmos w=0.74u l=0.45u
.ENDS
