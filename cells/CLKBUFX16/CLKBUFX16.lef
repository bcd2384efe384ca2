VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO CLKBUFX16
  CLASS CORE ;
  FOREIGN CLKBUFX16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.000 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.678750 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.355 1.270 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 4.697200 ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.750 3.995 2.960 ;
        RECT 4.685 1.750 4.855 2.960 ;
        RECT 5.545 1.750 5.715 2.960 ;
        RECT 6.405 1.750 6.575 2.960 ;
        RECT 7.265 1.750 7.435 2.960 ;
        RECT 8.125 1.750 8.295 2.960 ;
        RECT 8.985 1.750 9.155 2.960 ;
        RECT 9.845 1.750 10.015 2.960 ;
        RECT 10.705 1.750 10.875 2.960 ;
        RECT 11.565 1.750 11.735 2.960 ;
        RECT 3.825 1.355 11.735 1.750 ;
        RECT 3.825 0.410 3.995 1.355 ;
        RECT 4.685 0.410 4.855 1.355 ;
        RECT 5.545 0.410 5.715 1.355 ;
        RECT 6.405 0.410 6.575 1.355 ;
        RECT 7.265 0.410 7.435 1.355 ;
        RECT 8.125 0.410 8.295 1.355 ;
        RECT 8.985 0.410 9.155 1.355 ;
        RECT 9.845 0.410 10.015 1.355 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 12.000 3.415 ;
        RECT 0.505 2.330 0.675 3.245 ;
        RECT 1.025 1.995 1.195 3.245 ;
        RECT 1.885 1.995 2.055 3.245 ;
        RECT 2.835 1.990 3.005 3.245 ;
        RECT 3.330 1.990 3.500 3.245 ;
        RECT 4.255 1.990 4.425 3.245 ;
        RECT 5.115 1.990 5.285 3.245 ;
        RECT 5.975 1.990 6.145 3.245 ;
        RECT 6.835 1.990 7.005 3.245 ;
        RECT 7.695 1.990 7.865 3.245 ;
        RECT 8.555 1.990 8.725 3.245 ;
        RECT 9.415 1.990 9.585 3.245 ;
        RECT 10.275 1.990 10.445 3.245 ;
        RECT 11.135 1.990 11.305 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 12.000 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.505 0.085 0.675 0.995 ;
        RECT 1.025 0.085 1.195 0.740 ;
        RECT 1.885 0.085 2.055 0.740 ;
        RECT 2.835 0.085 3.005 0.670 ;
        RECT 3.330 0.085 3.500 0.670 ;
        RECT 4.255 0.085 4.425 0.740 ;
        RECT 5.115 0.085 5.285 0.740 ;
        RECT 5.975 0.085 6.145 0.740 ;
        RECT 6.835 0.085 7.005 0.740 ;
        RECT 7.695 0.085 7.865 0.740 ;
        RECT 8.555 0.085 8.725 0.740 ;
        RECT 9.415 0.085 9.585 0.740 ;
        RECT 10.275 0.085 10.445 0.740 ;
        RECT 0.000 -0.085 12.000 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 12.000 0.295 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 1.455 1.750 1.625 3.005 ;
        RECT 2.315 1.750 2.485 3.005 ;
        RECT 1.455 1.355 3.640 1.750 ;
        RECT 1.455 0.410 1.625 1.355 ;
  END
END CLKBUFX16
END LIBRARY

