* INVX1 behind 50 kohm and 20 fF, a 1 ns time constant, so that it settles only with a longer window
.subckt INVX1SLOW A Y VPWR VGND
x1 A N VPWR VGND INVX1
rslow N Y 50k
cslow Y VGND 20f
.ends INVX1SLOW
