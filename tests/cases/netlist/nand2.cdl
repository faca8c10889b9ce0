* Two-input NAND with a series N stack, written for the synthesiser tests
.SUBCKT qu_hv_test_nand2
+ A B Y VDD VSS
xmpa
+ Y A VDD VDD
+ sg13_hv_pmos
+ w='1.12u' l='0.45u' ng='1' m='1'
xmpb
+ Y B VDD VDD
+ sg13_hv_pmos
+ w='1.12u' l='0.45u' ng='1' m='1'
xmna
+ Y A mid VSS
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1'
xmnb
+ mid B VSS VSS
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1'
.ENDS
