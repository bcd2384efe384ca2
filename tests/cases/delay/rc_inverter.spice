* Ideal inverter for the delay bench's hand calculation
* Y is driven to VPWR - A through 1 kohm, so a 10 fF load gives RC = 10 ps.
.subckt rc_inverter A Y VPWR VGND
e1 drive VGND VPWR A 1
r1 drive Y 1k
.ends rc_inverter
