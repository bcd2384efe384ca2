VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO CLKBUFX16
  CLASS CORE ;
  FOREIGN CLKBUFX16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.600 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.679500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.950 0.965 1.380 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 4.550000 ;
    PORT
      LAYER li1 ;
        RECT 2.700 1.380 2.870 2.955 ;
        RECT 3.560 1.380 3.730 2.955 ;
        RECT 4.420 1.380 4.590 2.955 ;
        RECT 5.280 1.380 5.450 2.955 ;
        RECT 6.140 1.380 6.310 2.955 ;
        RECT 7.000 1.380 7.170 2.955 ;
        RECT 7.860 1.380 8.030 2.955 ;
        RECT 2.700 0.950 8.890 1.380 ;
        RECT 2.700 0.370 2.870 0.950 ;
        RECT 3.560 0.370 3.730 0.950 ;
        RECT 4.420 0.370 4.590 0.950 ;
        RECT 5.280 0.370 5.450 0.950 ;
        RECT 6.140 0.370 6.310 0.950 ;
        RECT 7.000 0.370 7.170 0.950 ;
        RECT 7.860 0.370 8.030 0.950 ;
        RECT 8.720 0.370 8.890 0.950 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.180 1.985 0.350 3.245 ;
        RECT 0.720 1.655 0.890 3.245 ;
        RECT 1.645 1.655 1.815 3.245 ;
        RECT 2.205 1.655 2.375 3.245 ;
        RECT 3.130 1.655 3.300 3.245 ;
        RECT 3.990 1.655 4.160 3.245 ;
        RECT 4.850 1.655 5.020 3.245 ;
        RECT 5.710 1.655 5.880 3.245 ;
        RECT 6.570 1.655 6.740 3.245 ;
        RECT 7.430 1.655 7.600 3.245 ;
        RECT 8.290 1.655 8.460 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 9.600 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.135 0.085 0.305 0.880 ;
        RECT 0.720 0.085 0.890 0.660 ;
        RECT 1.645 0.085 1.815 0.660 ;
        RECT 2.205 0.085 2.375 0.660 ;
        RECT 3.130 0.085 3.300 0.660 ;
        RECT 3.990 0.085 4.160 0.660 ;
        RECT 4.850 0.085 5.020 0.660 ;
        RECT 5.710 0.085 5.880 0.660 ;
        RECT 6.570 0.085 6.740 0.660 ;
        RECT 7.430 0.085 7.600 0.660 ;
        RECT 8.290 0.085 8.460 0.660 ;
        RECT 9.150 0.085 9.320 0.660 ;
      LAYER met1 ;
        RECT 0.000 -0.295 9.600 0.295 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 1.150 1.380 1.320 3.110 ;
        RECT 1.150 0.950 2.515 1.380 ;
        RECT 1.150 0.370 1.320 0.950 ;
  END
END CLKBUFX16
END LIBRARY

