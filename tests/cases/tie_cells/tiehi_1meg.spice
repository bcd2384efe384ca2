* TIEHI with 1 Mohm from VPWR to VGND, for the hand calculation of leakage
.subckt TIEHI1MEG HI VPWR VGND
x1 HI VPWR VGND TIEHI
rextra VPWR VGND 1meg
.ends TIEHI1MEG
