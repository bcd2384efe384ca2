VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO CLKBUFX4
  CLASS CORE ;
  FOREIGN CLKBUFX4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.274250 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.355 1.425 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.873600 ;
    PORT
      LAYER li1 ;
        RECT 5.320 1.750 5.490 3.010 ;
        RECT 6.180 1.750 6.350 3.010 ;
        RECT 5.320 1.355 6.350 1.750 ;
        RECT 5.320 0.340 5.490 1.355 ;
        RECT 6.180 0.340 6.350 1.355 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 7.200 3.415 ;
        RECT 0.505 2.330 0.675 3.245 ;
        RECT 1.180 1.990 1.350 3.245 ;
        RECT 2.180 1.990 2.350 3.245 ;
        RECT 2.610 1.990 2.780 3.245 ;
        RECT 3.040 1.990 3.210 3.245 ;
        RECT 3.470 1.990 3.640 3.245 ;
        RECT 3.900 1.990 4.070 3.245 ;
        RECT 4.330 1.990 4.500 3.245 ;
        RECT 4.825 2.000 4.995 3.245 ;
        RECT 5.750 2.000 5.920 3.245 ;
        RECT 6.610 2.000 6.780 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 7.200 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.505 0.085 0.675 0.995 ;
        RECT 1.180 0.085 1.350 0.670 ;
        RECT 2.180 0.085 2.350 0.715 ;
        RECT 2.610 0.085 2.780 0.715 ;
        RECT 3.040 0.085 3.210 0.715 ;
        RECT 3.470 0.085 3.640 0.715 ;
        RECT 3.900 0.085 4.070 0.715 ;
        RECT 4.330 0.085 4.500 0.715 ;
        RECT 4.890 0.085 5.060 0.670 ;
        RECT 5.750 0.085 5.920 0.670 ;
        RECT 6.610 0.085 6.780 0.670 ;
        RECT 0.000 -0.085 7.200 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 7.200 0.295 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 1.660 1.750 1.830 2.950 ;
        RECT 1.660 1.355 5.135 1.750 ;
        RECT 1.660 0.340 1.830 1.355 ;
  END
END CLKBUFX4
END LIBRARY

