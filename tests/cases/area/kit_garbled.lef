VERSION 5.7 ;
MACRO sg13g2_nand2_1
  CLASS CORE ;
  SIZE 2.16 BY 3,6 ;
END sg13g2_nand2_1
END LIBRARY
