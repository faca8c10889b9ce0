* Transparent-high latch with devices of six widths and the supplies first on its .SUBCKT line, written for the synthesiser tests
.SUBCKT qu_hv_test_latch VDD VSS D G Q
xmpg gb G VDD VDD sg13_hv_pmos w='0.6u' l='0.45u'
xmng gb G VSS VSS sg13_hv_nmos w='0.4u' l='0.45u'
xmnp m D x VSS sg13_hv_nmos w='0.5u' l='0.45u'
xmpp m D y VDD sg13_hv_pmos w='1.19u' l='0.45u'
xmnt x G VSS VSS sg13_hv_nmos w='0.74u' l='0.45u'
xmpt y gb VDD VDD sg13_hv_pmos w='1.19u' l='0.45u'
xmnh m Q z VSS sg13_hv_nmos w='0.3u' l='0.45u'
xmnhg z gb VSS VSS sg13_hv_nmos w='0.3u' l='0.45u'
xmph m Q w VDD sg13_hv_pmos w='0.3u' l='0.45u'
xmphg w G VDD VDD sg13_hv_pmos w='0.3u' l='0.45u'
xmpq Q m VDD VDD sg13_hv_pmos w='1.19u' l='0.45u'
xmnq Q m VSS VSS sg13_hv_nmos w='0.74u' l='0.45u'
.ENDS
