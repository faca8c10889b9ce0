* AND-OR-invert, Y = !(A1 & A2 | B), with P devices that fold, written for the synthesiser tests
.SUBCKT qu_hv_test_aoi21_folded A1 A2 B Y VDD VSS
xmpa1 n1 A1 VDD VDD sg13_hv_pmos w='2.38u' l='0.45u'
xmpa2 n1 A2 VDD VDD sg13_hv_pmos w='2.38u' l='0.45u'
xmpb Y B n1 VDD sg13_hv_pmos w='2.38u' l='0.45u'
xmna1 Y A1 n2 VSS sg13_hv_nmos w='0.74u' l='0.45u'
xmna2 n2 A2 VSS VSS sg13_hv_nmos w='0.74u' l='0.45u'
xmnb Y B VSS VSS sg13_hv_nmos w='0.74u' l='0.45u'
.ENDS
