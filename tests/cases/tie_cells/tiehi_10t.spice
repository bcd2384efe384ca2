* TIEHI with 10 Tohm from VPWR to VGND, 0.18 pA at 1.8 V, below the default abstol of 1 pA
.subckt TIEHI10T HI VPWR VGND
x1 HI VPWR VGND TIEHI
rextra VPWR VGND 1e13
.ends TIEHI10T
