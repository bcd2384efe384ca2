* Two wire resistors in parallel between Y and one drain
.subckt PARALLEL A Y VPWR VGND
X0 Y__t0 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.565 l=0.15
R0 Y Y__t0 300
R1 Y__t0 Y 600
.ends PARALLEL
