VERSION 5.7 ;
MACRO qu_hv_nand2_1
  CLASS CORE ;
  SIZE 4.32 BY 5.88 ;
  SITE qu_hv_site ;
END qu_hv_nand2_1
END LIBRARY
