* INVX1 behind 500 kohm and 20 fF, a 10 ns time constant, longer than any window that a retry allows
.subckt INVX1STUCK A Y VPWR VGND
x1 A N VPWR VGND INVX1
rslow N Y 500k
cslow Y VGND 20f
.ends INVX1STUCK
