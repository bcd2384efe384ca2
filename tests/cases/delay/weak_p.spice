* Inverter with a strong N and a weak P, for the sense of the delay bench's edges
.subckt weak_p A Y VPWR VGND
xn Y A VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
xp Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends weak_p
