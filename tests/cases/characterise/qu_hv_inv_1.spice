* qu_hv_inv_1 ports only
.subckt qu_hv_inv_1 A Y VDD VSS
r1 A Y 1meg
.ends qu_hv_inv_1
