VERSION 5.7 ;
MACRO CASEA
  CLASS CORE ;
  SIZE 0.480 BY 3.330 ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
  END A
END LIBRARY
