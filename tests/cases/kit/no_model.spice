* A clock buffer whose first pfet names a model that the kit does not have
.subckt CLKBUFX4 A Y VPWR VGND
XN1 N1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.605 l=0.15
XP1 N1 A VPWR VPWR sky130_fd_pr__pfet_nokit w=1.66 l=0.15
XN2 Y N1 VGND VGND sky130_fd_pr__nfet_01v8 w=2.42 l=0.15
XP2 Y N1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=4.98 l=0.15
.ends CLKBUFX4
