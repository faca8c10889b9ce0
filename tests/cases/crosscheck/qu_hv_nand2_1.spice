* qu_hv_nand2_1 without parasitics, ports in the extracted order
.subckt qu_hv_nand2_1 A B Y VDD VSS
X0 stack B VSS VSS sg13_hv_nmos w=1.2u l=0.45u
X1 Y B VDD VDD sg13_hv_pmos w=1.23u l=0.45u
X3 Y A stack VSS sg13_hv_nmos w=1.2u l=0.45u
X4 Y A VDD VDD sg13_hv_pmos w=1.23u l=0.45u
.ends qu_hv_nand2_1
