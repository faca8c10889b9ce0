* Two-input NAND whose P devices differ in width, written for the synthesiser tests
.SUBCKT qu_hv_test_nand2_mixed A B Y VDD VSS
xmpa Y A VDD VDD sg13_hv_pmos w='1.19u' l='0.45u'
xmpb Y B VDD VDD sg13_hv_pmos w='0.8u' l='0.45u'
xmna Y A mid VSS sg13_hv_nmos w='0.74u' l='0.45u'
xmnb mid B VSS VSS sg13_hv_nmos w='0.74u' l='0.45u'
.ENDS
