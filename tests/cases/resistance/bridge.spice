* Unbalanced Wheatstone bridge between Y and one drain, with a gate on A at its middle
.subckt BRIDGE A Y VPWR VGND
X0 Y__t0 A__g0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.565 l=0.15
R0 Y Y__a 1k
R1 Y Y__b 2k
R2 Y__a Y__t0 2k
R3 Y__b Y__t0 1k
R4 Y__a Y__b 1k
R5 A A__g0 500
.ends BRIDGE
