VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN fanout ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 6660 ) ;
COMPONENTS 3 ;
    - root CLKBUFX4 + PLACED ( 960 0 ) N ;
    - leaf00 INVX1 + PLACED ( 4800 0 ) N ;
    - tap_0 TAP + FIXED ( 0 0 ) N ;
END COMPONENTS
SPECIALNETS 1 ;
    - VPWR ( * VPWR ) + USE POWER
      + ROUTED met1 590 + SHAPE FOLLOWPIN ( 0 3330 ) ( 10000 3330 ) ;
END SPECIALNETS
NETS 2 ;
    - CLK ( PIN CLK ) ( root A ) + USE SIGNAL
      + ROUTED met2 ( 2160 370 0 ) ( * 2370 )
      NEW met1 ( 1200 2370 ) ( 2160 * ) via_1
      NEW met1 ( 1200 2370 ) RECT ( -70 -70 70 70 ) ;
    - n_root ( root Y ) ( leaf00 A ) + USE SIGNAL
      + ROUTED met1 ( 3000 1295 ) ( 5000 * ) ( * 1665 ) ;
END NETS
END DESIGN
