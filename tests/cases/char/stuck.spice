* A cell whose output never leaves VPWR, so that no falling edge can be measured
.subckt INVX1 A Y VPWR VGND
rpull Y VPWR 1k
cgate A VGND 2f
.ends INVX1
