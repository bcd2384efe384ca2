VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO INVX2
  CLASS CORE ;
  FOREIGN INVX2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.502500 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.355 1.310 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.469000 ;
    PORT
      LAYER li1 ;
        RECT 1.495 1.750 1.665 2.950 ;
        RECT 1.495 1.355 1.765 1.750 ;
        RECT 1.495 0.340 1.665 1.355 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 2.400 3.415 ;
        RECT 0.505 2.330 0.675 3.245 ;
        RECT 1.065 1.990 1.235 3.245 ;
        RECT 1.925 1.990 2.095 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 2.400 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.505 0.085 0.675 0.995 ;
        RECT 1.065 0.085 1.235 0.670 ;
        RECT 1.925 0.085 2.095 0.670 ;
        RECT 0.000 -0.085 2.400 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 2.400 0.295 ;
    END
  END VGND
END INVX2
END LIBRARY

