VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO BUFX8
  CLASS CORE ;
  FOREIGN BUFX8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.071000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.355 1.255 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.859950 ;
    PORT
      LAYER li1 ;
        RECT 3.290 1.750 3.460 3.025 ;
        RECT 4.150 1.750 4.320 3.025 ;
        RECT 5.010 1.750 5.180 3.025 ;
        RECT 5.870 1.750 6.040 3.025 ;
        RECT 3.290 1.355 6.040 1.750 ;
        RECT 3.290 0.410 3.460 1.355 ;
        RECT 4.150 0.410 4.320 1.355 ;
        RECT 5.010 0.410 5.180 1.355 ;
        RECT 5.870 0.410 6.040 1.355 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 6.720 3.415 ;
        RECT 0.505 2.330 0.675 3.245 ;
        RECT 1.010 1.990 1.180 3.245 ;
        RECT 1.870 1.990 2.040 3.245 ;
        RECT 2.795 2.015 2.965 3.245 ;
        RECT 3.720 2.015 3.890 3.245 ;
        RECT 4.580 2.015 4.750 3.245 ;
        RECT 5.440 2.015 5.610 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 6.720 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.505 0.085 0.675 0.995 ;
        RECT 1.010 0.085 1.180 0.740 ;
        RECT 1.870 0.085 2.040 0.740 ;
        RECT 2.795 0.085 2.965 0.740 ;
        RECT 3.720 0.085 3.890 0.740 ;
        RECT 4.580 0.085 4.750 0.740 ;
        RECT 5.440 0.085 5.610 0.740 ;
        RECT 6.300 0.085 6.470 0.740 ;
        RECT 0.000 -0.085 6.720 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 6.720 0.295 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 1.440 1.750 1.610 2.970 ;
        RECT 2.300 1.750 2.470 2.970 ;
        RECT 1.440 1.355 3.105 1.750 ;
        RECT 1.440 0.410 1.610 1.355 ;
        RECT 2.300 0.410 2.470 1.355 ;
  END
END BUFX8
END LIBRARY

