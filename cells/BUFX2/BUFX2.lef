VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO BUFX2
  CLASS CORE ;
  FOREIGN BUFX2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.258750 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.355 1.315 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.366800 ;
    PORT
      LAYER li1 ;
        RECT 2.450 1.750 2.620 2.965 ;
        RECT 2.450 1.355 2.725 1.750 ;
        RECT 2.450 0.340 2.620 1.355 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 3.360 3.415 ;
        RECT 0.505 2.330 0.675 3.245 ;
        RECT 1.070 1.990 1.240 3.245 ;
        RECT 2.020 2.295 2.190 3.245 ;
        RECT 2.880 2.295 3.050 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 3.360 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.505 0.085 0.675 0.995 ;
        RECT 1.070 0.085 1.240 0.700 ;
        RECT 2.020 0.085 2.190 0.670 ;
        RECT 2.880 0.085 3.050 0.670 ;
        RECT 0.000 -0.085 3.360 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 3.360 0.295 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 1.500 1.750 1.670 2.960 ;
        RECT 1.500 1.355 2.265 1.750 ;
        RECT 1.500 0.370 1.670 1.355 ;
  END
END BUFX2
END LIBRARY

