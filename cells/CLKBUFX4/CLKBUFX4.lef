VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO CLKBUFX4
  CLASS CORE ;
  FOREIGN CLKBUFX4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.339750 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.950 1.025 1.380 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.139600 ;
    PORT
      LAYER li1 ;
        RECT 4.440 1.380 4.610 3.055 ;
        RECT 5.300 1.380 5.470 3.055 ;
        RECT 4.440 0.950 5.470 1.380 ;
        RECT 4.440 0.370 4.610 0.950 ;
        RECT 5.300 0.370 5.470 0.950 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.180 1.985 0.350 3.245 ;
        RECT 0.780 1.655 0.950 3.245 ;
        RECT 1.730 1.675 1.900 3.245 ;
        RECT 2.160 1.675 2.330 3.245 ;
        RECT 2.590 1.675 2.760 3.245 ;
        RECT 3.020 1.675 3.190 3.245 ;
        RECT 3.450 1.675 3.620 3.245 ;
        RECT 3.945 1.705 4.115 3.245 ;
        RECT 4.870 1.705 5.040 3.245 ;
        RECT 5.730 1.705 5.900 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 6.240 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.135 0.085 0.305 0.880 ;
        RECT 0.780 0.085 0.950 0.660 ;
        RECT 1.730 0.085 1.900 0.660 ;
        RECT 2.160 0.085 2.330 0.660 ;
        RECT 2.590 0.085 2.760 0.660 ;
        RECT 3.020 0.085 3.190 0.660 ;
        RECT 3.450 0.085 3.620 0.660 ;
        RECT 3.945 0.085 4.115 0.660 ;
        RECT 4.870 0.085 5.040 0.660 ;
        RECT 5.730 0.085 5.900 0.660 ;
      LAYER met1 ;
        RECT 0.000 -0.295 6.240 0.295 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 1.210 1.380 1.380 3.110 ;
        RECT 1.210 0.950 4.255 1.380 ;
        RECT 1.210 0.370 1.380 0.950 ;
  END
END CLKBUFX4
END LIBRARY

