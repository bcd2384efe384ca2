VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO INVX8
  CLASS CORE ;
  FOREIGN INVX8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.009250 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.355 1.460 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.940925 ;
    PORT
      LAYER li1 ;
        RECT 1.645 1.750 1.815 2.950 ;
        RECT 2.505 1.750 2.675 2.950 ;
        RECT 3.365 1.750 3.535 2.950 ;
        RECT 4.225 1.750 4.395 2.950 ;
        RECT 1.645 1.355 4.395 1.750 ;
        RECT 1.645 0.370 1.815 1.355 ;
        RECT 2.505 0.370 2.675 1.355 ;
        RECT 3.365 0.370 3.535 1.355 ;
        RECT 4.225 0.370 4.395 1.355 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 5.280 3.415 ;
        RECT 0.505 2.330 0.675 3.245 ;
        RECT 1.215 1.990 1.385 3.245 ;
        RECT 2.075 1.990 2.245 3.245 ;
        RECT 2.935 1.990 3.105 3.245 ;
        RECT 3.795 1.990 3.965 3.245 ;
        RECT 4.655 1.990 4.825 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 5.280 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.505 0.085 0.675 0.995 ;
        RECT 1.215 0.085 1.385 0.700 ;
        RECT 2.075 0.085 2.245 0.700 ;
        RECT 2.935 0.085 3.105 0.700 ;
        RECT 3.795 0.085 3.965 0.700 ;
        RECT 0.000 -0.085 5.280 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 5.280 0.295 ;
    END
  END VGND
END INVX8
END LIBRARY

