* INVX1 whose input comes through 150 kohm and 20 fF, a 3 ns time constant, so that its output
* is still at its starting rail when the first window ends and switches only in a longer one
.subckt INVX1LATE A Y VPWR VGND
rlate A N 150k
clate N VGND 20f
x1 N Y VPWR VGND INVX1
.ends INVX1LATE
