* qu_hv_rstsync_1 ports only
.subckt qu_hv_rstsync_1 CLK RESET_N Q VDD VSS
r1 CLK Q 1meg
.ends qu_hv_rstsync_1
