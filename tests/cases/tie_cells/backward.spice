* A tie that drives 1 uA back into VPWR, more than the operating point leaves unresolved
.subckt TIEHI HI VPWR VGND
X0 HI n1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.66 l=0.15
X1 n1 n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.605 l=0.15
iback VGND VPWR 1u
.ends TIEHI
