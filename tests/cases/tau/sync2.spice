* qu_hv_sync2_1 stand-in: the ports and probed nets of the drawn cell, no working circuit
.subckt qu_hv_sync2_1 D CLK RESET_N Q VDD VSS
X0 D clkb master1 VSS sg13_hv_nmos w=0.74u l=0.45u
X1 VDD master1 master1_n VDD sg13_hv_pmos w=1.19u l=0.45u
X2 master1 clkp slave1 VSS sg13_hv_nmos w=0.74u l=0.45u
X3 VDD slave1 slave1_n VDD sg13_hv_pmos w=1.19u l=0.45u
X4 VDD slave1_n q1 VDD sg13_hv_pmos w=1.19u l=0.45u
X5 q1 clkb master2 VSS sg13_hv_nmos w=0.74u l=0.45u
X6 VDD master2 Q VDD sg13_hv_pmos w=1.19u l=0.45u
X7 VDD CLK clkb VDD sg13_hv_pmos w=1.19u l=0.45u
X8 VDD clkb clkp VDD sg13_hv_pmos w=1.19u l=0.45u
X9 master1_n RESET_N VDD VDD sg13_hv_pmos w=1.19u l=0.45u
Cw0 q1 VSS 1e-16
.ends qu_hv_sync2_1
