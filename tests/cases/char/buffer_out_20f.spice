* The hand-written buffer with 20 fF more on its output inside the cell, for the hand calculation of energy
.subckt BUFTESTOUT A Y VPWR VGND
x1 A Y VPWR VGND BUFTEST
cextra Y VGND 20f
.ends BUFTESTOUT
