* A tie whose transistor names a model that the kit does not have
.subckt TIEHI HI VPWR VGND
X0 HI n1 VPWR VPWR sky130_fd_pr__pfet_nokit w=1.66 l=0.15
X1 n1 n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.605 l=0.15
.ends TIEHI
