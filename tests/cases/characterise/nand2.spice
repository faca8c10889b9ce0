* NAND2 as qu_hv_x in extracted form, after another cell whose nets are not its own
.subckt qu_hv_other A Y VDD VSS
X0 Y A n9 VSS sg13_hv_nmos w=1u l=0.45u
.ends qu_hv_other
.subckt qu_hv_x A B Y VDD VSS
X0 Y A n1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
X1 n1 B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
X2 a_p A VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
X3 Y B VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
+ m=1
* n8 is named in a comment only
C0 n1 0 0.31f
C1 Y VSS 1.2f
C2 a_p 0 0.05f
R0 a_p Y 12.5
.ends qu_hv_x
