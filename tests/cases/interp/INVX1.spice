* INVX1, extracted by Magic
.subckt INVX1 A Y VPWR VGND
X0 Y__label1xt0 A__label0xt0 VGND__label3xt1 VGND__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.1219 pd=1.45 as=0.1219 ps=1.45 w=0.46 l=0.15
X1 Y__label1xt1 A__label0xt1 VPWR__label2xt1 VPWR__label2xt0 sky130_fd_pr__pfet_01v8 ad=0.32197 pd=2.96 as=0.32197 ps=2.96 w=1.215 l=0.15
Rw0 Y Y__label1xt0 293.983
Rw1 Y Y__label1xt1 266.774
Rw2 A__label0xn0 A__label0xt0 295.856
Rw3 A__label0xn0 A__label0xt1 266.937
Rw4 A A__label0xn0 154.26
Rw5 VPWR__label2xn1 VPWR__label2xt0 859.5
Rw6 VPWR__label2xn1 VPWR__label2xt1 922.656
Rw7 VPWR VPWR__label2xn1 5.41389
Rw8 VPWR VPWR__label2xt1 385.114
Rw9 VGND__label3xt0 VGND__label3xt1 484549
Rw10 VGND VGND__label3xt0 2943.61
Rw11 VGND VGND__label3xt1 263.226
Cw0 A__label0xn0 VGND 1.12705e-16
Cw1 A__label0xn0 VPWR__label2xn1 1.987e-17
Cw2 A__label0xn0 VPWR__label2xt0 1.987e-17
Cw3 A__label0xn0 Y__label1xt0 1.4955e-17
Cw4 A__label0xn0 Y__label1xt1 1.4955e-17
Cw5 A__label0xt0 VGND 5.63525e-17
Cw6 A__label0xt0 VPWR__label2xt0 1.987e-17
Cw7 A__label0xt0 Y__label1xt1 1.4955e-17
Cw8 A__label0xt1 VGND 5.63525e-17
Cw9 A__label0xt1 VPWR__label2xt0 1.987e-17
Cw10 A__label0xt1 Y__label1xt1 1.4955e-17
Cw11 VGND VPWR__label2xn1 1.79655e-16
Cw12 VGND VPWR__label2xt0 5.38965e-16
Cw13 VGND Y__label1xt0 4.7625e-17
Cw14 VGND Y__label1xt1 1.42875e-16
Cw15 VPWR__label2xn1 Y__label1xt0 2.7375e-17
Cw16 VPWR__label2xt0 Y__label1xt1 8.2125e-17
.ends INVX1
