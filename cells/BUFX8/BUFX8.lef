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
    ANTENNAGATEAREA 1.069500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.950 1.095 1.380 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.915100 ;
    PORT
      LAYER li1 ;
        RECT 3.130 1.380 3.300 3.020 ;
        RECT 3.990 1.380 4.160 3.020 ;
        RECT 4.850 1.380 5.020 3.020 ;
        RECT 3.130 0.950 5.880 1.380 ;
        RECT 3.130 0.370 3.300 0.950 ;
        RECT 3.990 0.370 4.160 0.950 ;
        RECT 4.850 0.370 5.020 0.950 ;
        RECT 5.710 0.370 5.880 0.950 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.180 1.985 0.350 3.245 ;
        RECT 0.850 1.655 1.020 3.245 ;
        RECT 1.710 1.655 1.880 3.245 ;
        RECT 2.700 1.670 2.870 3.245 ;
        RECT 3.560 1.670 3.730 3.245 ;
        RECT 4.420 1.670 4.590 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 6.720 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.135 0.085 0.305 0.880 ;
        RECT 0.850 0.085 1.020 0.660 ;
        RECT 1.710 0.085 1.880 0.660 ;
        RECT 2.635 0.085 2.805 0.660 ;
        RECT 3.560 0.085 3.730 0.660 ;
        RECT 4.420 0.085 4.590 0.660 ;
        RECT 5.280 0.085 5.450 0.660 ;
        RECT 6.140 0.085 6.310 0.660 ;
      LAYER met1 ;
        RECT 0.000 -0.295 6.720 0.295 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 1.280 1.380 1.450 2.985 ;
        RECT 2.140 1.380 2.310 2.985 ;
        RECT 1.280 0.950 2.945 1.380 ;
        RECT 1.280 0.370 1.450 0.950 ;
        RECT 2.140 0.370 2.310 0.950 ;
  END
END BUFX8
END LIBRARY

