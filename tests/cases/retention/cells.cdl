* One flip-flop, one canary and an inverter, written for the retention bench tests
.SUBCKT qu_hv_x_dff D CLK RESET_N Q Q_N VDD VSS
xmn_pass slave CLK D VSS sg13_hv_nmos w=0.74u l=0.45u
xmp_hold
+ slave_n slave VDD VDD
+ sg13_hv_pmos
+ w='1.19u' l='0.45u'
xmn_hold slave_n slave VSS VSS sg13_hv_nmos w=0.74u l=0.45u
xmp_q Q slave_n VDD VDD sg13_hv_pmos w=1.19u l=0.45u
xmn_q Q slave_n VSS VSS sg13_hv_nmos w=0.74u l=0.45u
r_q_n Q_N slave 1k
.ENDS

.subckt qu_hv_canary_h1_g05 D CLK RESET_N Q VDD VSS
xmn_pass slave CLK D VSS sg13_hv_nmos w=0.74u l=0.45u
xmn_hold slave_n slave VSS VSS sg13_hv_nmos w=0.74u l=0.45u
xmn_q Q slave_n VSS VSS sg13_hv_nmos w=0.74u l=0.45u
c_load slave_n 0 2f
.ends

.SUBCKT qu_hv_x_inv A Y VDD VSS
xmp Y A VDD VDD sg13_hv_pmos w=1.19u l=0.45u
xmn Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
.ENDS
