* The second drain of Y has no wire to the port
.subckt UNCONNECTED A Y VPWR VGND
X0 Y__t0 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.565 l=0.15
X1 Y__t1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.46 l=0.15
R0 Y Y__t0 100
R1 Y__t1 Y__n0 100
.ends UNCONNECTED
