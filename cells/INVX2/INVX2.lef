VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO INVX2
  CLASS CORE ;
  FOREIGN INVX2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.679500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.950 0.910 1.380 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.634200 ;
    PORT
      LAYER li1 ;
        RECT 1.095 1.380 1.265 3.110 ;
        RECT 1.095 0.950 1.765 1.380 ;
        RECT 1.095 0.370 1.265 0.950 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.180 1.985 0.350 3.245 ;
        RECT 0.665 1.655 0.835 3.245 ;
        RECT 1.525 1.655 1.695 3.245 ;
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
        RECT 0.665 0.085 0.835 0.660 ;
        RECT 1.525 0.085 1.695 0.660 ;
      LAYER met1 ;
        RECT 0.000 -0.295 1.920 0.295 ;
    END
  END VGND
END INVX2
END LIBRARY

