* AND-OR-invert with one input pair in series, written for the order tests
.SUBCKT qu_hv_test_aoi21
+ A1 A2 B Y VDD VSS
xmpa1
+ pm A1 VDD VDD
+ sg13_hv_pmos
+ w='1.12u' l='0.45u' ng='1' m='1'
xmpa2
+ pm A2 VDD VDD
+ sg13_hv_pmos
+ w='1.12u' l='0.45u' ng='1' m='1'
xmpb
+ Y B pm VDD
+ sg13_hv_pmos
+ w='1.12u' l='0.45u' ng='1' m='1'
xmna1
+ Y A1 nm VSS
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1'
xmna2
+ nm A2 VSS VSS
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1'
xmnb
+ Y B VSS VSS
+ sg13_hv_nmos
+ w='0.74u' l='0.45u' ng='1' m='1'
.ENDS
