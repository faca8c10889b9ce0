.SUBCKT qu_hv_inv_1
+ A Y VDD VSS
xmn
+ Y A VSS VSS
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1'
