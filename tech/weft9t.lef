VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE weft9t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END weft9t

END LIBRARY
