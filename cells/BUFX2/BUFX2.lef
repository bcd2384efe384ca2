VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO BUFX2
  CLASS CORE ;
  FOREIGN BUFX2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300750 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.950 0.915 1.380 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.471800 ;
    PORT
      LAYER li1 ;
        RECT 2.050 1.380 2.220 3.060 ;
        RECT 2.050 0.950 2.725 1.380 ;
        RECT 2.050 0.370 2.220 0.950 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.180 1.985 0.350 3.245 ;
        RECT 0.670 1.720 0.840 3.245 ;
        RECT 1.620 2.050 1.790 3.245 ;
        RECT 2.480 2.050 2.650 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 2.880 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.135 0.085 0.305 0.880 ;
        RECT 0.670 0.085 0.840 0.660 ;
        RECT 1.620 0.085 1.790 0.660 ;
        RECT 2.480 0.085 2.650 0.660 ;
      LAYER met1 ;
        RECT 0.000 -0.295 2.880 0.295 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 1.100 1.380 1.270 3.070 ;
        RECT 1.100 0.950 1.865 1.380 ;
        RECT 1.100 0.370 1.270 0.950 ;
  END
END BUFX2
END LIBRARY

