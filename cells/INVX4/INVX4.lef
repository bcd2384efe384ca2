VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO INVX4
  CLASS CORE ;
  FOREIGN INVX4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.005000 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.355 1.360 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.938000 ;
    PORT
      LAYER li1 ;
        RECT 1.545 1.750 1.715 2.950 ;
        RECT 2.405 1.750 2.575 2.950 ;
        RECT 1.545 1.355 2.575 1.750 ;
        RECT 1.545 0.340 1.715 1.355 ;
        RECT 2.405 0.340 2.575 1.355 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 3.360 3.415 ;
        RECT 0.505 2.330 0.675 3.245 ;
        RECT 1.115 1.990 1.285 3.245 ;
        RECT 1.975 1.990 2.145 3.245 ;
        RECT 2.835 1.990 3.005 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 3.360 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.505 0.085 0.675 0.995 ;
        RECT 1.115 0.085 1.285 0.670 ;
        RECT 1.975 0.085 2.145 0.670 ;
        RECT 2.835 0.085 3.005 0.670 ;
        RECT 0.000 -0.085 3.360 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.295 3.360 0.295 ;
    END
  END VGND
END INVX4
END LIBRARY

