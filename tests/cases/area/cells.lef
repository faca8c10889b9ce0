VERSION 5.7 ;
MACRO qu_hv_small
  CLASS CORE ;
  SIZE 1.44 BY 5.88 ;
  SITE qu_hv_site ;
END qu_hv_small
MACRO qu_hv_garbled
  CLASS CORE ;
  SIZE 1.44 BY five ;
END qu_hv_garbled
MACRO qu_hv_twice
  SIZE 1.44 BY 5.88 ;
  SIZE 1.92 BY 5.88 ;
END qu_hv_twice
MACRO qu_hv_nosize
  CLASS CORE ;
END qu_hv_nosize
MACRO qu_hv_noby
  SIZE 1.44 5.88 ;
END qu_hv_noby
MACRO qu_hv_zero
  SIZE 0 BY 5.88 ;
END qu_hv_zero
END LIBRARY
