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
    ANTENNAGATEAREA 0.339750 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.355 1.430 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.279300 ;
    PORT
      LAYER li1 ;
        RECT 4.885 1.750 5.055 2.990 ;
        RECT 5.745 1.750 5.915 2.990 ;
        RECT 6.605 1.750 6.775 2.990 ;
        RECT 4.885 1.355 6.775 1.750 ;
        RECT 4.885 0.410 5.055 1.355 ;
        RECT 5.745 0.410 5.915 1.355 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 7.200 3.415 ;
        RECT 0.505 2.330 0.675 3.245 ;
        RECT 1.185 2.305 1.355 3.245 ;
        RECT 2.110 2.305 2.280 3.245 ;
        RECT 2.605 2.005 2.775 3.245 ;
        RECT 3.035 2.005 3.205 3.245 ;
        RECT 3.465 2.005 3.635 3.245 ;
        RECT 3.895 2.005 4.065 3.245 ;
        RECT 4.390 2.005 4.560 3.245 ;
        RECT 5.315 1.990 5.485 3.245 ;
        RECT 6.175 1.990 6.345 3.245 ;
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
        RECT 1.185 0.085 1.355 0.740 ;
        RECT 2.175 0.085 2.345 0.695 ;
        RECT 2.605 0.085 2.775 0.695 ;
        RECT 3.035 0.085 3.205 0.695 ;
        RECT 3.465 0.085 3.635 0.695 ;
        RECT 3.895 0.085 4.065 0.695 ;
        RECT 4.455 0.085 4.625 0.740 ;
        RECT 5.315 0.085 5.485 0.740 ;
        RECT 6.175 0.085 6.345 0.740 ;
        RECT 0.000 -0.085 7.200 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 7.200 0.295 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 1.615 1.750 1.785 2.975 ;
        RECT 1.615 1.355 4.700 1.750 ;
        RECT 1.615 0.410 1.785 1.355 ;
  END
END CLKBUFX4
END LIBRARY

