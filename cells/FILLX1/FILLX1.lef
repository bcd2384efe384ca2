VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO FILLX1
  CLASS CORE SPACER ;
  FOREIGN FILLX1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 0.480 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.035 0.480 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 0.480 0.295 ;
    END
  END VGND
END FILLX1
END LIBRARY

