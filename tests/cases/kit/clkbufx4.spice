* Two kit-model inverters in a row, 1 and 4 units, named as the clock buffer for the kit bench.
* The second stage's P is narrow, so that the output rises later than it falls.
.subckt CLKBUFX4 A Y VPWR VGND
XN1 N1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.605 l=0.15
XP1 N1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.66 l=0.15
XN2 Y N1 VGND VGND sky130_fd_pr__nfet_01v8 w=2.42 l=0.15
XP2 Y N1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=4.98 l=0.15
.ends CLKBUFX4
