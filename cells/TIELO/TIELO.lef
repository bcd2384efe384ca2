VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO TIELO
  CLASS CORE TIELOW ;
  FOREIGN TIELO ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.160325 ;
    PORT
      LAYER li1 ;
        RECT 1.310 0.640 1.480 0.660 ;
        RECT 1.310 0.470 1.765 0.640 ;
        RECT 1.310 0.330 1.480 0.470 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.180 1.985 0.350 3.245 ;
        RECT 0.880 1.605 1.050 3.245 ;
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
  OBS
      LAYER li1 ;
        RECT 1.310 1.280 1.480 3.110 ;
        RECT 0.955 0.950 1.480 1.280 ;
  END
END TIELO
END LIBRARY

