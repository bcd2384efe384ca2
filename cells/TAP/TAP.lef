VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO TAP
  CLASS CORE WELLTAP ;
  FOREIGN TAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.440 3.415 ;
        RECT 0.635 2.330 0.805 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 1.440 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.085 0.805 0.995 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 1.440 0.295 ;
    END
  END VGND
END TAP
END LIBRARY

