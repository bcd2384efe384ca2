* Terminals on the port node itself, with no wire resistors
.subckt BARE A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.565 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.46 l=0.15
.ends BARE
