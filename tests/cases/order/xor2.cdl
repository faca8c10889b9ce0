* Two-input XOR, an AOI22 of the inputs and their complements, written for the order tests
.SUBCKT qu_hv_test_xor2
+ A B Y VDD VSS
xmpia
+ ab A VDD VDD
+ sg13_hv_pmos
+ w='1.12u' l='0.45u' ng='1' m='1'
xmnia
+ ab A VSS VSS
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1'
xmpib
+ bb B VDD VDD
+ sg13_hv_pmos
+ w='1.12u' l='0.45u' ng='1' m='1'
xmnib
+ bb B VSS VSS
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1'
xmp1
+ p1 A VDD VDD
+ sg13_hv_pmos
+ w='1.12u' l='0.45u' ng='1' m='1'
xmp2
+ Y bb p1 VDD
+ sg13_hv_pmos
+ w='1.12u' l='0.45u' ng='1' m='1'
xmp3
+ p2 ab VDD VDD
+ sg13_hv_pmos
+ w='1.12u' l='0.45u' ng='1' m='1'
xmp4
+ Y B p2 VDD
+ sg13_hv_pmos
+ w='1.12u' l='0.45u' ng='1' m='1'
xmn1
+ Y A n1 VSS
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1'
xmn2
+ n1 B VSS VSS
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1'
xmn3
+ Y ab n2 VSS
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1'
xmn4
+ n2 bb VSS VSS
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1'
.ENDS
