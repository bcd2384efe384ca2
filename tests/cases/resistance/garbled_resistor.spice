* A resistor line cut short
.subckt GARBLED A Y VPWR VGND
X0 Y__t0 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.565 l=0.15
R0 Y Y__n0 100
R1 Y__n0 Y__t0
.ends GARBLED
