* INVX1 behind 10 kohm and 20 fF, a 200 ps time constant, so that it settles only with a longer window
.subckt INVX1SLOW A Y VPWR VGND
x1 A N VPWR VGND INVX1
rslow N Y 10k
cslow Y VGND 20f
.ends INVX1SLOW
