* A cell whose transistor names a model that the kit does not have
.subckt INVX1 A Y VPWR VGND
X0 Y A VPWR VPWR sky130_fd_pr__pfet_nokit w=1.66 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.605 l=0.15
.ends INVX1
