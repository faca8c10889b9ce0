VERSION 5.7 ;
MACRO sg13g2_nand2_1
  CLASS CORE ;
  SIZE 2.16 BY 3.6 ;
  SITE CoreSite ;
END sg13g2_nand2_1
MACRO sg13g2_dfrbp_1
  CLASS CORE ;
  SIZE 14.4 BY 3.6 ;
  SITE CoreSite ;
END sg13g2_dfrbp_1
END LIBRARY
