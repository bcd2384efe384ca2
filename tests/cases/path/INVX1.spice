* INVX1, extracted by Magic
.subckt INVX1 A Y VPWR VGND
X0 Y__label1xt1 A__label0xt1 VPWR__label2xt1 VPWR__label2xt0 sky130_fd_pr__pfet_01v8 ad=0.4399 pd=3.85 as=0.4399 ps=3.85 w=1.66 l=0.15
X1 Y__label1xt0 A__label0xt0 VGND__label3xt1 VGND__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.16033 pd=1.74 as=0.16033 ps=1.74 w=0.605 l=0.15
Rw0 Y Y__label1xt0 250.065
Rw1 Y Y__label1xt1 183.154
Rw2 A__label0xn0 A__label0xt1 339.236
Rw3 A__label0xn0 A__label0xt0 156.077
Rw4 A A__label0xn0 156.763
Rw5 VPWR VPWR__label2xt0 662.207
Rw6 VPWR VPWR__label2xt1 216.537
Rw7 VGND VGND__label3xt0 4007.86
Rw8 VGND VGND__label3xt1 245.787
Cw0 A__label0xn0 VGND 9.052e-17
Cw1 A__label0xn0 VPWR__label2xt0 4.673e-17
Cw2 A__label0xn0 Y__label1xt0 1.56675e-17
Cw3 A__label0xn0 Y__label1xt1 1.56675e-17
Cw4 A__label0xt1 VGND 9.052e-17
Cw5 A__label0xt1 VPWR__label2xt0 2.3365e-17
Cw6 A__label0xt1 VPWR__label2xt1 2.3365e-17
Cw7 A__label0xt1 Y__label1xt1 3.1335e-17
Cw8 VGND VPWR__label2xt0 5.44313e-16
Cw9 VGND VPWR__label2xt1 1.81438e-16
Cw10 VGND Y__label1xt0 4.62925e-17
Cw11 VGND Y__label1xt1 1.38878e-16
Cw12 VPWR__label2xt0 Y__label1xt0 3.7745e-17
Cw13 VPWR__label2xt0 Y__label1xt1 7.549e-17
Cw14 VPWR__label2xt1 Y__label1xt1 3.7745e-17
.ends INVX1
