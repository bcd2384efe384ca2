* Two nfet drains and two gates, the nearer of each listed first
.subckt UNEQUAL A Y VPWR VGND
X0 Y__t0 A__t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.565 l=0.15
X1 Y__t1 A__t1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.565 l=0.15
X2 Y__t2 A__t1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.46 l=0.15
R0 Y Y__t0 100
R1 Y Y__t1 400
R2 Y Y__t2 50
R3 A A__t0 10
R4 A A__t1 30
.ends UNEQUAL
