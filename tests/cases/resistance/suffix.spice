* Values with scale factors and with r=, in series from Y
.subckt SUFFIX A Y VPWR VGND
X0 Y__t0 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.565 l=0.15
X1 Y__t1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.46 l=0.15
R0 Y Y__t0 1k
R1 Y__t0 Y__t1 2.5k
R2 Y Y__n0 r=1Meg
R3 Y__n0 Y__n1 R = 500m
R4 Y__n1 Y__n2 2e3Ohm
.ends SUFFIX
