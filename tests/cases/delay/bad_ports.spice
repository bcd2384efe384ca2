* Inverter whose ports are in another order than the delay bench's A Y VPWR VGND
.subckt bad_ports Y A VPWR VGND
e1 drive VGND VPWR A 1
r1 drive Y 1k
.ends bad_ports
