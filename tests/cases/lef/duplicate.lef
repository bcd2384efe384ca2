VERSION 5.7 ;
MACRO CASEA
  CLASS CORE ;
  SIZE 0.480 BY 3.330 ;
  SITE weft9t ;
END CASEA
MACRO CASEA
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
  SITE weft9t ;
END CASEA
END LIBRARY
