* Two inverters, one with a wide P device and one with a wide N device, written for the synthesiser tests
.SUBCKT qu_hv_test_split A B Y Z VDD VSS
xmpa Y A VDD VDD sg13_hv_pmos w='2.38u' l='0.45u'
xmna Y A VSS VSS sg13_hv_nmos w='0.74u' l='0.45u'
xmpb Z B VDD VDD sg13_hv_pmos w='1.19u' l='0.45u'
xmnb Z B VSS VSS sg13_hv_nmos w='1.48u' l='0.45u'
.ENDS
