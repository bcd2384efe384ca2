VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO INVX8
  CLASS CORE ;
  FOREIGN INVX8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.330 ;
  SYMMETRY X Y ;
  SITE weft9t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.718000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.950 1.060 1.380 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.536800 ;
    PORT
      LAYER li1 ;
        RECT 1.245 1.380 1.415 3.110 ;
        RECT 2.105 1.380 2.275 3.110 ;
        RECT 2.965 1.380 3.135 3.110 ;
        RECT 3.825 1.380 3.995 3.110 ;
        RECT 1.245 0.950 3.995 1.380 ;
        RECT 1.245 0.370 1.415 0.950 ;
        RECT 2.105 0.370 2.275 0.950 ;
        RECT 2.965 0.370 3.135 0.950 ;
        RECT 3.825 0.370 3.995 0.950 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.180 1.985 0.350 3.245 ;
        RECT 0.815 1.655 0.985 3.245 ;
        RECT 1.675 1.655 1.845 3.245 ;
        RECT 2.535 1.655 2.705 3.245 ;
        RECT 3.395 1.655 3.565 3.245 ;
        RECT 4.255 1.655 4.425 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.035 4.800 3.625 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.135 0.085 0.305 0.880 ;
        RECT 0.815 0.085 0.985 0.660 ;
        RECT 1.675 0.085 1.845 0.660 ;
        RECT 2.535 0.085 2.705 0.660 ;
        RECT 3.395 0.085 3.565 0.660 ;
        RECT 4.255 0.085 4.425 0.660 ;
      LAYER met1 ;
        RECT 0.000 -0.295 4.800 0.295 ;
    END
  END VGND
END INVX8
END LIBRARY

