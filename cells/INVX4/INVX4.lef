VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO INVX4
  CLASS CORE ;
  FOREIGN INVX4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.359000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.950 0.960 1.380 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.268400 ;
    PORT
      LAYER li1 ;
        RECT 1.145 1.380 1.315 3.110 ;
        RECT 2.005 1.380 2.175 3.110 ;
        RECT 1.145 0.950 2.175 1.380 ;
        RECT 1.145 0.370 1.315 0.950 ;
        RECT 2.005 0.370 2.175 0.950 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.180 1.985 0.350 3.245 ;
        RECT 0.715 1.655 0.885 3.245 ;
        RECT 1.575 1.655 1.745 3.245 ;
        RECT 2.435 1.655 2.605 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 2.880 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.135 0.085 0.305 0.880 ;
        RECT 0.715 0.085 0.885 0.660 ;
        RECT 1.575 0.085 1.745 0.660 ;
        RECT 2.435 0.085 2.605 0.660 ;
      LAYER met1 ;
        RECT 0.000 -0.295 2.880 0.295 ;
    END
  END VGND
END INVX4
END LIBRARY

