* INVX1 with 5 fF more on its input, for the hand calculation of pin capacitance
.subckt INVX1PIN A Y VPWR VGND
x1 A Y VPWR VGND INVX1
cextra A VGND 5f
.ends INVX1PIN
