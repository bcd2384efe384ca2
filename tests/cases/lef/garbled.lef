VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO CASEA
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.295 0.960 ;
    END
  END VGND
END CASEA
END LIBRARY
