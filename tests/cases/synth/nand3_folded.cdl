* Three-input NAND whose P devices fold into two fingers each, written for the synthesiser tests
.SUBCKT qu_hv_test_nand3_folded A B C Y VDD VSS
xmpa Y A VDD VDD sg13_hv_pmos w='2.38u' l='0.45u'
xmpb Y B VDD VDD sg13_hv_pmos w='2.38u' l='0.45u'
xmpc Y C VDD VDD sg13_hv_pmos w='2.38u' l='0.45u'
xmna Y A n1 VSS sg13_hv_nmos w='0.74u' l='0.45u'
xmnb n1 B n2 VSS sg13_hv_nmos w='0.74u' l='0.45u'
xmnc n2 C VSS VSS sg13_hv_nmos w='0.74u' l='0.45u'
.ENDS
