* qu_hv_dfrbp_1 ports only
.subckt qu_hv_dfrbp_1 D CLK RESET_N Q Q_N VDD VSS
r1 D Q 1meg
.ends qu_hv_dfrbp_1
