* A device line with three nodes, written for the synthesiser tests
.SUBCKT qu_hv_test_garbled A Y VDD VSS
xmp Y A VDD sg13_hv_pmos w='1.19u' l='0.45u'
.ENDS
