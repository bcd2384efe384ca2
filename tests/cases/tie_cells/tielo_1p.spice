* TIELO with 1 Pohm from VPWR to VGND, 1.8 fA at 1.8 V, just under twice the ties' resolution of 1 fA
.subckt TIELO1P LO VPWR VGND
x1 LO VPWR VGND TIELO
rextra VPWR VGND 1e15
.ends TIELO1P
