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
    ANTENNAGATEAREA 0.300750 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.355 1.295 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.471800 ;
    PORT
      LAYER li1 ;
        RECT 2.470 1.750 2.640 3.020 ;
        RECT 2.470 1.355 2.725 1.750 ;
        RECT 2.470 0.410 2.640 1.355 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 3.360 3.415 ;
        RECT 0.505 2.330 0.675 3.245 ;
        RECT 1.050 2.370 1.220 3.245 ;
        RECT 1.975 2.370 2.145 3.245 ;
        RECT 2.900 2.010 3.070 3.245 ;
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
        RECT 1.050 0.085 1.220 0.740 ;
        RECT 2.040 0.085 2.210 0.740 ;
        RECT 2.900 0.085 3.070 0.740 ;
        RECT 0.000 -0.085 3.360 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 3.360 0.295 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 1.480 1.750 1.650 3.040 ;
        RECT 1.480 1.355 2.285 1.750 ;
        RECT 1.480 0.410 1.650 1.355 ;
  END
END BUFX2
END LIBRARY

