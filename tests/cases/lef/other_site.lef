VERSION 5.7 ;
MACRO CASEA
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  SITE narrow ;
END CASEA
END LIBRARY
