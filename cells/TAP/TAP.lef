VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO TAP
  CLASS CORE WELLTAP ;
  FOREIGN TAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.180 1.985 0.350 3.245 ;
        RECT 0.610 1.985 0.780 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 0.960 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.135 0.085 0.305 0.880 ;
        RECT 0.655 0.085 0.825 0.880 ;
      LAYER met1 ;
        RECT 0.000 -0.295 0.960 0.295 ;
    END
  END VGND
END TAP
END LIBRARY

