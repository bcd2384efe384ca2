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
    ANTENNAGATEAREA 0.339750 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.950 1.125 1.380 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.600225 ;
    PORT
      LAYER li1 ;
        RECT 1.310 1.380 1.480 3.110 ;
        RECT 1.310 0.950 1.765 1.380 ;
        RECT 1.310 0.370 1.480 0.950 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.180 1.985 0.350 3.245 ;
        RECT 0.880 1.655 1.050 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 1.920 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.135 0.085 0.305 0.880 ;
        RECT 0.880 0.085 1.050 0.660 ;
      LAYER met1 ;
        RECT 0.000 -0.295 1.920 0.295 ;
    END
  END VGND
END INVX1
END LIBRARY

