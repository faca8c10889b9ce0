.SUBCKT qu_hv_inv_1
+ A Y VDD VSS
xmp
+ Y A VDD VDD
+ sg13_hv_pmos
+ w='1.12u' l='0.45u' ng='1' m='1'
xmn
+ Y A VSS VSS
+ sg13_lv_nmos
+ w='0.74u' l='0.13u' ng='1' m='1'
.ENDS
