* qu_hv_tiehi and qu_hv_tielo in extracted form, each with its own holding node
.subckt qu_hv_tiehi Y VDD VSS
X0 VDD hold Y VDD sg13_hv_pmos w=1.19u l=0.45u
X1 VSS Y hold VSS sg13_hv_nmos w=0.74u l=0.45u
Cw0 Y hold 3.0e-16
.ends qu_hv_tiehi
.subckt qu_hv_tielo Y VDD VSS
X0 VDD Y hold VDD sg13_hv_pmos w=1.19u l=0.45u
X1 VSS hold Y VSS sg13_hv_nmos w=0.74u l=0.45u
Cw0 Y hold 3.0e-16
.ends qu_hv_tielo
