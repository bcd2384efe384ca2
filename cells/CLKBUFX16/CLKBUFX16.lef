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
    ANTENNAGATEAREA 0.262500 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.355 1.340 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.702175 ;
    PORT
      LAYER li1 ;
        RECT 3.075 1.750 3.245 2.975 ;
        RECT 3.935 1.750 4.105 2.975 ;
        RECT 4.795 1.750 4.965 2.975 ;
        RECT 5.655 1.750 5.825 2.975 ;
        RECT 6.515 1.750 6.685 2.975 ;
        RECT 7.375 1.750 7.545 2.975 ;
        RECT 8.235 1.750 8.405 2.975 ;
        RECT 9.095 1.750 9.265 2.975 ;
        RECT 3.075 1.355 9.265 1.750 ;
        RECT 3.075 0.390 3.245 1.355 ;
        RECT 3.935 0.390 4.105 1.355 ;
        RECT 4.795 0.390 4.965 1.355 ;
        RECT 5.655 0.390 5.825 1.355 ;
        RECT 6.515 0.390 6.685 1.355 ;
        RECT 7.375 0.390 7.545 1.355 ;
        RECT 8.235 0.390 8.405 1.355 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 9.600 3.415 ;
        RECT 0.505 2.330 0.675 3.245 ;
        RECT 1.095 2.395 1.265 3.245 ;
        RECT 2.020 2.395 2.190 3.245 ;
        RECT 2.580 1.990 2.750 3.245 ;
        RECT 3.505 1.990 3.675 3.245 ;
        RECT 4.365 1.990 4.535 3.245 ;
        RECT 5.225 1.990 5.395 3.245 ;
        RECT 6.085 1.990 6.255 3.245 ;
        RECT 6.945 1.990 7.115 3.245 ;
        RECT 7.805 1.990 7.975 3.245 ;
        RECT 8.665 1.990 8.835 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 9.600 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.505 0.085 0.675 0.995 ;
        RECT 1.095 0.085 1.265 0.670 ;
        RECT 2.085 0.085 2.255 0.670 ;
        RECT 2.580 0.085 2.750 0.670 ;
        RECT 3.505 0.085 3.675 0.720 ;
        RECT 4.365 0.085 4.535 0.720 ;
        RECT 5.225 0.085 5.395 0.720 ;
        RECT 6.085 0.085 6.255 0.720 ;
        RECT 6.945 0.085 7.115 0.720 ;
        RECT 7.805 0.085 7.975 0.720 ;
        RECT 0.000 -0.085 9.600 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 9.600 0.295 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 1.525 1.750 1.695 3.065 ;
        RECT 1.525 1.355 2.890 1.750 ;
        RECT 1.525 0.340 1.695 1.355 ;
  END
END CLKBUFX16
END LIBRARY

