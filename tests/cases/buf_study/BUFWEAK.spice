* Two kit-model inverters in a row, 1 and 4 units. The second stage's P is 0.83 um per unit,
* half the unit's, so that Y rises well after it falls and a swapped edge shows.
.subckt BUFWEAK A Y VPWR VGND
XN1 N1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.605 l=0.15
XP1 N1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.66 l=0.15
XN2 Y N1 VGND VGND sky130_fd_pr__nfet_01v8 w=2.42 l=0.15
XP2 Y N1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=3.32 l=0.15
.ends BUFWEAK
