* qu_hv_sync2_1 ports and one internal net
.subckt qu_hv_sync2_1 D CLK RESET_N Q VDD VSS
r1 D q1 1meg
r2 q1 Q 1meg
.ends qu_hv_sync2_1
