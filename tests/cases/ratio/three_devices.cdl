* qu_hv_inv_1 in the form cells/export.py writes, with the provisional Wp
.SUBCKT qu_hv_inv_1
+ A Y VDD VSS 

xmp
+ Y A VDD VDD 
+ sg13_hv_pmos
+ w='1.12u' l='0.45u' ng='1' m='1' 

xmn2
+ Y A VSS VSS
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1'

xmn
+ Y A VSS VSS 
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1' 

.ENDS
