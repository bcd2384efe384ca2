VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO INVX1
  CLASS CORE ;
  FOREIGN INVX1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.251250 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.355 1.285 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.443875 ;
    PORT
      LAYER li1 ;
        RECT 1.470 1.750 1.640 2.950 ;
        RECT 1.470 1.355 1.765 1.750 ;
        RECT 1.470 0.340 1.640 1.355 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.920 3.415 ;
        RECT 0.505 2.330 0.675 3.245 ;
        RECT 1.040 1.990 1.210 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 1.920 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.505 0.085 0.675 0.995 ;
        RECT 1.040 0.085 1.210 0.670 ;
        RECT 0.000 -0.085 1.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 1.920 0.295 ;
    END
  END VGND
END INVX1
END LIBRARY

