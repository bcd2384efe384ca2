* CLKBUFX4, extracted by Magic
.subckt CLKBUFX4 A Y VPWR VGND
X0 VPWR__label2xt9 n1__a_231_47t17 VPWR__label2xt9 VPWR__label2xt8 sky130_fd_pr__pfet_01v8 ad=0.2086 pd=1.77 as=0 ps=0 w=1.49 l=0.15
X1 Y__label1xt0 n1__a_231_47t5 VGND__label3xt1 VGND__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.0847 pd=0.885 as=0.11968 ps=1.015 w=0.605 l=0.15
X2 n1__a_231_47t1 A__label0xt0 VGND__label3xt20 VGND__label3xt19 sky130_fd_pr__nfet_01v8 ad=0.16033 pd=1.74 as=0.16033 ps=1.74 w=0.605 l=0.15
X3 VPWR__label2xt16 n1__a_231_47t16 VPWR__label2xt16 VPWR__label2xt15 sky130_fd_pr__pfet_01v8 ad=0.2086 pd=1.77 as=0 ps=0 w=1.49 l=0.15
X4 Y__label1xt2 n1__a_231_47t12 VPWR__label2xt3 VPWR__label2xt2 sky130_fd_pr__pfet_01v8 ad=0.2002 pd=1.71 as=0.2002 ps=1.71 w=1.43 l=0.15
X5 VGND__label3xt16 n1__a_231_47t6 VGND__label3xt16 VGND__label3xt15 sky130_fd_pr__nfet_01v8 ad=0.0763 pd=0.825 as=0 ps=0 w=0.545 l=0.15
X6 VGND__label3xt3 n1__a_231_47t8 VGND__label3xt3 VGND__label3xt2 sky130_fd_pr__nfet_01v8 ad=0.0763 pd=0.825 as=0 ps=0 w=0.545 l=0.15
X7 VPWR__label2xt12 n1__a_231_47t19 VPWR__label2xt11 VPWR__label2xt10 sky130_fd_pr__pfet_01v8 ad=0.39485 pd=3.51 as=0 ps=0 w=1.49 l=0.15
X8 VPWR__label2xt18 n1__a_231_47t15 VPWR__label2xt18 VPWR__label2xt17 sky130_fd_pr__pfet_01v8 ad=0.2086 pd=1.77 as=0 ps=0 w=1.49 l=0.15
X9 VPWR__label2xt1 n1__a_231_47t11 Y__label1xt1 VPWR__label2xt0 sky130_fd_pr__pfet_01v8 ad=0.37895 pd=3.39 as=0.2002 ps=1.71 w=1.43 l=0.15
X10 VGND__label3xt8 n1__a_231_47t10 VGND__label3xt7 VGND__label3xt6 sky130_fd_pr__nfet_01v8 ad=0.14443 pd=1.62 as=0 ps=0 w=0.545 l=0.15
X11 n1__a_231_47t0 A__label0xt1 VPWR__label2xt20 VPWR__label2xt19 sky130_fd_pr__pfet_01v8 ad=0.4399 pd=3.85 as=0.4399 ps=3.85 w=1.66 l=0.15
X12 VGND__label3xt10 n1__a_231_47t7 VGND__label3xt10 VGND__label3xt9 sky130_fd_pr__nfet_01v8 ad=0.0763 pd=0.825 as=0 ps=0 w=0.545 l=0.15
X13 VGND__label3xt12 n1__a_231_47t2 Y__label1xt5 VGND__label3xt11 sky130_fd_pr__nfet_01v8 ad=0.16033 pd=1.74 as=0.0847 ps=0.885 w=0.605 l=0.15
X14 Y__label1xt4 n1__a_231_47t14 VPWR__label2xt7 VPWR__label2xt6 sky130_fd_pr__pfet_01v8 ad=0.2002 pd=1.71 as=0.3011 ps=1.9 w=1.43 l=0.15
X15 VGND__label3xt5 n1 VGND__label3xt5 VGND__label3xt4 sky130_fd_pr__nfet_01v8 ad=0.0763 pd=0.825 as=0 ps=0 w=0.545 l=0.15
X16 VPWR__label2xt14 n1__a_231_47t18 VPWR__label2xt14 VPWR__label2xt13 sky130_fd_pr__pfet_01v8 ad=0.2086 pd=1.77 as=0 ps=0 w=1.49 l=0.15
X17 VGND__label3xt14 n1__a_231_47t4 Y__label1xt6 VGND__label3xt13 sky130_fd_pr__nfet_01v8 ad=0.0847 pd=0.885 as=0.0847 ps=0.885 w=0.605 l=0.15
X18 VPWR__label2xt5 n1__a_231_47t13 Y__label1xt3 VPWR__label2xt4 sky130_fd_pr__pfet_01v8 ad=0.2002 pd=1.71 as=0.2002 ps=1.71 w=1.43 l=0.15
X19 Y__label1xt7 n1__a_231_47t3 VGND__label3xt18 VGND__label3xt17 sky130_fd_pr__nfet_01v8 ad=0.0847 pd=0.885 as=0.0847 ps=0.885 w=0.605 l=0.15
Rw0 Y__label1xn2 Y__label1xt1 427.635
Rw1 Y__label1xn2 Y__label1xt2 427.635
Rw2 Y__label1xn1 Y__label1xn2 216.248
Rw3 Y__label1xn1 Y__label1xt5 27.7691
Rw4 Y__label1xn1 Y__label1xt7 27.7691
Rw5 Y__label1xn5 Y__label1xt6 460.265
Rw6 Y__label1xn5 Y__label1xt0 460.265
Rw7 Y__label1xn3 Y__label1xn5 204.174
Rw8 Y__label1xn3 Y__label1xt3 19.2872
Rw9 Y__label1xn3 Y__label1xt4 19.2872
Rw10 Y__label1xt0 Y__label1xt6 59.1041
Rw11 Y__label1xt1 Y__label1xt2 40.3964
Rw12 Y Y__label1xn2 12.8005
Rw13 Y Y__label1xn5 12.8005
Rw14 A__label0xn0 A__label0xt1 339.236
Rw15 A__label0xn0 A__label0xt0 156.077
Rw16 A A__label0xn0 155.274
Rw17 VPWR__label2xt19 VPWR__label2xt20 456402
Rw18 VPWR__label2xt10 VPWR__label2xt19 427.726
Rw19 VPWR__label2xt10 VPWR__label2xt13 193.602
Rw20 VPWR__label2xt12 VPWR__label2xt19 1.95362e+06
Rw21 VPWR__label2xt12 VPWR__label2xt20 685440
Rw22 VPWR__label2xn3 VPWR__label2xt1 287.265
Rw23 VPWR__label2xn3 VPWR__label2xn4 0.196475
Rw24 VPWR__label2xn3 VPWR__label2xt3 411.601
Rw25 VPWR__label2xn3 VPWR__label2xt5 411.601
Rw26 VPWR__label2xt17 VPWR__label2xt6 252.133
Rw27 VPWR__label2xn9 VPWR__label2xt14 275.111
Rw28 VPWR__label2xn9 VPWR__label2xt11 415.343
Rw29 VPWR__label2xn9 VPWR__label2xt9 784.551
Rw30 VPWR__label2xn9 VPWR__label2xt12 289.599
Rw31 VPWR__label2xn9 VPWR__label2xt19 618.488
Rw32 VPWR__label2xn9 VPWR__label2xt20 217.001
Rw33 VPWR__label2xn9 VPWR__label2xt16 21109.1
Rw34 VPWR__label2xn4 VPWR__label2xt7 424.875
Rw35 VPWR__label2xn4 VPWR__label2xt18 285.409
Rw36 VPWR__label2xn4 VPWR__label2xt16 910.51
Rw37 VPWR__label2xt2 VPWR__label2xt4 193.602
Rw38 VPWR__label2xt0 VPWR__label2xt2 193.602
Rw39 VPWR__label2xt4 VPWR__label2xt6 193.602
Rw40 VPWR__label2xt15 VPWR__label2xt17 193.602
Rw41 VPWR__label2xt15 VPWR__label2xt8 193.602
Rw42 VPWR__label2xt13 VPWR__label2xt8 193.602
Rw43 VPWR__label2xt18 VPWR__label2xt7 59.8536
Rw44 VPWR__label2xt3 VPWR__label2xt5 40.4708
Rw45 VPWR__label2xt14 VPWR__label2xt9 38.7477
Rw46 VPWR__label2xt14 VPWR__label2xt16 9.57133e+07
Rw47 VPWR__label2xt11 VPWR__label2xt14 38.7481
Rw48 VPWR__label2xt16 VPWR__label2xt9 38.748
Rw49 VPWR__label2xt16 VPWR__label2xt18 38.7477
Rw50 VPWR VPWR__label2xn4 0.193842
Rw51 VPWR VPWR__label2xt18 764.054
Rw52 VPWR VPWR__label2xt16 272.552
Rw53 VPWR VPWR__label2xn9 0.186927
Rw54 VPWR VPWR__label2xt9 282.481
Rw55 VPWR VPWR__label2xt14 847.567
Rw56 VGND__label3xt19 VGND__label3xt6 2759.08
Rw57 VGND__label3xt19 VGND__label3xt20 3.11875e+06
Rw58 VGND__label3xt19 VGND__label3xt8 1.01152e+07
Rw59 VGND__label3xt15 VGND__label3xt9 1248.84
Rw60 VGND__label3xt0 VGND__label3xt15 1626.4
Rw61 VGND__label3xt0 VGND__label3xt13 1248.84
Rw62 VGND__label3xt11 VGND__label3xt17 1248.84
Rw63 VGND__label3xt13 VGND__label3xt17 1248.84
Rw64 VGND__label3xt2 VGND__label3xt9 1248.84
Rw65 VGND__label3xt2 VGND__label3xt4 1248.84
Rw66 VGND__label3xt4 VGND__label3xt6 1248.84
Rw67 VGND__label3xt12 VGND__label3xt18 581598
Rw68 VGND__label3xt12 VGND__label3xt14 581598
Rw69 VGND__label3xt20 VGND__label3xt8 668795
Rw70 VGND__label3xn9 VGND__label3xt5 309.234
Rw71 VGND__label3xn9 VGND__label3xt7 466.862
Rw72 VGND__label3xn9 VGND__label3xt3 881.846
Rw73 VGND__label3xn9 VGND__label3xt8 249.034
Rw74 VGND__label3xn9 VGND__label3xt19 3723.51
Rw75 VGND__label3xn9 VGND__label3xt20 246.189
Rw76 VGND__label3xn9 VGND__label3xt10 23726.9
Rw77 VGND__label3xn4 VGND__label3xt16 343.226
Rw78 VGND__label3xn4 VGND__label3xt1 444.555
Rw79 VGND__label3xn4 VGND__label3xt12 246.374
Rw80 VGND__label3xn4 VGND__label3xt18 464.569
Rw81 VGND__label3xn4 VGND__label3xt14 464.569
Rw82 VGND__label3xn4 VGND__label3xt10 1023.42
Rw83 VGND__label3xt1 VGND__label3xt16 92.0399
Rw84 VGND__label3xt5 VGND__label3xt7 66.011
Rw85 VGND__label3xt3 VGND__label3xt5 66.01
Rw86 VGND__label3xt10 VGND__label3xt3 66.0109
Rw87 VGND__label3xt10 VGND__label3xt16 66.01
Rw88 VGND__label3xt10 VGND__label3xt5 1.20928e+08
Rw89 VGND__label3xt14 VGND__label3xt18 59.072
Rw90 VGND VGND__label3xn4 0.193837
Rw91 VGND VGND__label3xt16 858.806
Rw92 VGND VGND__label3xt10 306.357
Rw93 VGND VGND__label3xn9 0.186922
Rw94 VGND VGND__label3xt3 317.517
Rw95 VGND VGND__label3xt5 952.675
Rw96 n1__a_231_47n6 n1__a_231_47t1 286.133
Rw97 n1__a_231_47n6 n1__a_231_47t0 207.673
Rw98 n1__a_231_47n6 n1__a_231_47t10 607.248
Rw99 n1__a_231_47n6 n1__a_231_47t19 1343.18
Rw100 n1__a_231_47n10 n1__a_231_47n6 219.87
Rw101 n1__a_231_47n10 n1__a_231_47t5 156.077
Rw102 n1__a_231_47n10 n1__a_231_47t14 376.19
Rw103 n1__a_231_47n10 n1__a_231_47n8 390.596
Rw104 n1__a_231_47n10 n1__a_231_47t13 1080.96
Rw105 n1__a_231_47n10 n1__a_231_47t4 458.727
Rw106 n1__a_231_47n8 n1__a_231_47t12 382.387
Rw107 n1__a_231_47n8 n1__a_231_47t3 162.274
Rw108 n1__a_231_47n8 n1__a_231_47t11 846.155
Rw109 n1__a_231_47n8 n1__a_231_47t2 359.084
Rw110 n1__a_231_47n8 n1__a_231_47t13 1309.33
Rw111 n1__a_231_47n8 n1__a_231_47t4 555.641
Rw112 n1__a_231_47t13 n1__a_231_47t4 1537.71
Rw113 n1__a_231_47t11 n1__a_231_47t2 993.746
Rw114 n1__a_231_47t10 n1__a_231_47t19 1464.39
Rw115 n1__a_231_47n4 n1__a_231_47t18 372.748
Rw116 n1__a_231_47n4 n1__a_231_47t17 1183.26
Rw117 n1__a_231_47n4 n1__a_231_47t8 545.725
Rw118 n1__a_231_47n4 n1__a_231_47n6 418.008
Rw119 n1__a_231_47n4 n1__a_231_47t10 455.728
Rw120 n1__a_231_47n4 n1__a_231_47t19 1008.03
Rw121 n1__a_231_47n2 n1__a_231_47t16 372.748
Rw122 n1__a_231_47n2 n1__a_231_47t7 171.913
Rw123 n1__a_231_47n2 n1__a_231_47t15 810.513
Rw124 n1__a_231_47n2 n1__a_231_47t6 373.812
Rw125 n1__a_231_47n2 n1__a_231_47n4 438.62
Rw126 n1__a_231_47n2 n1__a_231_47t17 1183.26
Rw127 n1__a_231_47n2 n1__a_231_47t8 545.725
Rw128 n1 n1__a_231_47n4 171.913
Rw129 n1__a_231_47t17 n1__a_231_47t8 1472.2
Rw130 n1__a_231_47t15 n1__a_231_47t6 1008.43
Rw131 n1__a_231_47t0 n1__a_231_47t1 2861.09
Cw0 A__label0xn0 VGND 7.8255e-17
Cw1 A__label0xn0 VPWR__label2xn3 2.273e-17
Cw2 A__label0xn0 VPWR__label2xt0 2.273e-17
Cw3 A__label0xn0 n1__a_231_47n10 2.06875e-17
Cw4 A__label0xn0 n1__a_231_47n6 2.06875e-17
Cw5 A__label0xt1 VGND 7.8255e-17
Cw6 A__label0xt1 VPWR__label2xt15 2.273e-17
Cw7 A__label0xt1 VPWR__label2xt4 2.273e-17
Cw8 A__label0xt1 n1__a_231_47t0 2.06875e-17
Cw9 A__label0xt1 n1__a_231_47t18 2.06875e-17
Cw10 VGND VPWR__label2xn3 5.0373e-16
Cw11 VGND VPWR__label2xt0 5.0373e-16
Cw12 VGND VPWR__label2xt15 5.0373e-16
Cw13 VGND VPWR__label2xt4 5.0373e-16
Cw14 VGND Y__label1xn1 5.65725e-17
Cw15 VGND Y__label1xn3 5.65725e-17
Cw16 VGND Y__label1xn5 5.65725e-17
Cw17 VGND Y__label1xt3 5.65725e-17
Cw18 VGND n1__a_231_47n10 2.6467e-16
Cw19 VGND n1__a_231_47n6 2.6467e-16
Cw20 VGND n1__a_231_47t0 2.6467e-16
Cw21 VGND n1__a_231_47t18 2.6467e-16
Cw22 VPWR__label2xn3 Y__label1xn1 1.10883e-16
Cw23 VPWR__label2xn3 n1__a_231_47n10 2.55533e-16
Cw24 VPWR__label2xt0 Y__label1xn3 1.10883e-16
Cw25 VPWR__label2xt0 n1__a_231_47n6 2.55533e-16
Cw26 VPWR__label2xt15 Y__label1xn5 1.10883e-16
Cw27 VPWR__label2xt15 n1__a_231_47t0 2.55533e-16
Cw28 VPWR__label2xt4 Y__label1xt3 1.10883e-16
Cw29 VPWR__label2xt4 n1__a_231_47t18 2.55533e-16
Cw30 Y__label1xn1 n1__a_231_47n10 5.3675e-17
Cw31 Y__label1xn3 n1__a_231_47n6 5.3675e-17
Cw32 Y__label1xn5 n1__a_231_47t0 5.3675e-17
Cw33 Y__label1xt3 n1__a_231_47t18 5.3675e-17
.ends CLKBUFX4
