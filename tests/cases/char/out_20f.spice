* INVX1 with 20 fF more on its output inside the cell, for the hand calculation of energy
.subckt INVX1OUT A Y VPWR VGND
x1 A Y VPWR VGND INVX1
cextra Y VGND 20f
.ends INVX1OUT
