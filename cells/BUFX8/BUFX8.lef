VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO BUFX8
  CLASS CORE ;
  FOREIGN BUFX8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.773250 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.355 1.230 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.462875 ;
    PORT
      LAYER li1 ;
        RECT 3.265 1.750 3.435 3.025 ;
        RECT 4.125 1.750 4.295 3.025 ;
        RECT 4.985 1.750 5.155 3.025 ;
        RECT 3.265 1.355 6.015 1.750 ;
        RECT 3.265 0.370 3.435 1.355 ;
        RECT 4.125 0.370 4.295 1.355 ;
        RECT 4.985 0.370 5.155 1.355 ;
        RECT 5.845 0.370 6.015 1.355 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 6.240 3.415 ;
        RECT 0.505 2.330 0.675 3.245 ;
        RECT 0.985 1.995 1.155 3.245 ;
        RECT 1.845 1.995 2.015 3.245 ;
        RECT 2.835 2.015 3.005 3.245 ;
        RECT 3.695 2.015 3.865 3.245 ;
        RECT 4.555 2.015 4.725 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 6.240 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.505 0.085 0.675 0.995 ;
        RECT 0.985 0.085 1.155 0.670 ;
        RECT 1.845 0.085 2.015 0.670 ;
        RECT 2.770 0.085 2.940 0.670 ;
        RECT 3.695 0.085 3.865 0.700 ;
        RECT 4.555 0.085 4.725 0.700 ;
        RECT 5.415 0.085 5.585 0.700 ;
        RECT 0.000 -0.085 6.240 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 6.240 0.295 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 1.415 1.750 1.585 3.005 ;
        RECT 2.275 1.750 2.445 3.005 ;
        RECT 1.415 1.355 3.080 1.750 ;
        RECT 1.415 0.340 1.585 1.355 ;
        RECT 2.275 0.340 2.445 1.355 ;
  END
END BUFX8
END LIBRARY

