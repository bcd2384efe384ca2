* TIELO with 1 Mohm from VPWR to VGND, for the hand calculation of leakage
.subckt TIELO1MEG LO VPWR VGND
x1 LO VPWR VGND TIELO
rextra VPWR VGND 1meg
.ends TIELO1MEG
