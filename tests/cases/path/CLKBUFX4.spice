* CLKBUFX4, extracted by Magic
.subckt CLKBUFX4 A Y VPWR VGND
X0 VPWR__label2xt11 n1__a_312_55t19 VPWR__label2xt11 VPWR__label2xt10 sky130_fd_pr__pfet_01v8 ad=0.1526 pd=1.37 as=0 ps=0 w=1.09 l=0.15
X1 VGND__label3xt1 n1__a_312_55t8 VGND__label3xt1 VGND__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.0721 pd=0.795 as=0 ps=0 w=0.515 l=0.15
X2 VGND__label3xt6 n1__a_312_55t10 VGND__label3xt5 VGND__label3xt4 sky130_fd_pr__nfet_01v8 ad=0.13647 pd=1.56 as=0 ps=0 w=0.515 l=0.15
X3 VGND__label3xt8 n1__a_312_55t7 VGND__label3xt8 VGND__label3xt7 sky130_fd_pr__nfet_01v8 ad=0.0721 pd=0.795 as=0 ps=0 w=0.515 l=0.15
X4 VPWR__label2xt7 n1__a_312_55t14 Y__label1xt3 VPWR__label2xt6 sky130_fd_pr__pfet_01v8 ad=0.1596 pd=1.42 as=0.1596 ps=1.42 w=1.14 l=0.15
X5 VPWR__label2xt13 n1__a_312_55t18 VPWR__label2xt13 VPWR__label2xt12 sky130_fd_pr__pfet_01v8 ad=0.1526 pd=1.37 as=0 ps=0 w=1.09 l=0.15
X6 VGND__label3xt10 n1__a_312_55t3 Y__label1xt4 VGND__label3xt9 sky130_fd_pr__nfet_01v8 ad=0.16033 pd=1.74 as=0.0847 ps=0.885 w=0.605 l=0.15
X7 VGND__label3xt3 n1 VGND__label3xt3 VGND__label3xt2 sky130_fd_pr__nfet_01v8 ad=0.0721 pd=0.795 as=0 ps=0 w=0.515 l=0.15
X8 VGND__label3xt14 n1__a_312_55t5 Y__label1xt6 VGND__label3xt13 sky130_fd_pr__nfet_01v8 ad=0.0847 pd=0.885 as=0.0847 ps=0.885 w=0.605 l=0.15
X9 VPWR__label2xt3 n1__a_312_55t12 Y__label1xt1 VPWR__label2xt2 sky130_fd_pr__pfet_01v8 ad=0.1596 pd=1.42 as=0.1596 ps=1.42 w=1.14 l=0.15
X10 Y__label1xt2 n1__a_312_55t13 VPWR__label2xt5 VPWR__label2xt4 sky130_fd_pr__pfet_01v8 ad=0.1596 pd=1.42 as=0.1596 ps=1.42 w=1.14 l=0.15
X11 Y__label1xt5 n1__a_312_55t4 VGND__label3xt12 VGND__label3xt11 sky130_fd_pr__nfet_01v8 ad=0.0847 pd=0.885 as=0.0847 ps=0.885 w=0.605 l=0.15
X12 VPWR__label2xt9 n1__a_312_55t17 VPWR__label2xt9 VPWR__label2xt8 sky130_fd_pr__pfet_01v8 ad=0.1526 pd=1.37 as=0 ps=0 w=1.09 l=0.15
X13 n1__a_312_55t2 A__label0xt0 VGND__label3xt18 VGND__label3xt17 sky130_fd_pr__nfet_01v8 ad=0.16033 pd=1.74 as=0.16033 ps=1.74 w=0.605 l=0.15
X14 n1__a_312_55t0 A__label0xt2 VPWR__label2xt21 VPWR__label2xt20 sky130_fd_pr__pfet_01v8 ad=0.1162 pd=1.11 as=0.21995 ps=2.19 w=0.83 l=0.15
X15 VPWR__label2xt17 n1__a_312_55t20 VPWR__label2xt17 VPWR__label2xt16 sky130_fd_pr__pfet_01v8 ad=0.2046 pd=1.5 as=0 ps=0 w=1.09 l=0.15
X16 Y__label1xt0 n1__a_312_55t11 VPWR__label2xt1 VPWR__label2xt0 sky130_fd_pr__pfet_01v8 ad=0.3021 pd=2.81 as=0.1596 ps=1.42 w=1.14 l=0.15
X17 Y__label1xt7 n1__a_312_55t6 VGND__label3xt16 VGND__label3xt15 sky130_fd_pr__nfet_01v8 ad=0.0847 pd=0.885 as=0.16033 ps=1.74 w=0.605 l=0.15
X18 VPWR__label2xt15 n1__a_312_55t16 VPWR__label2xt15 VPWR__label2xt14 sky130_fd_pr__pfet_01v8 ad=0.1526 pd=1.37 as=0 ps=0 w=1.09 l=0.15
X19 VPWR__label2xt23 A__label0xt1 n1__a_312_55t1 VPWR__label2xt22 sky130_fd_pr__pfet_01v8 ad=0.2046 pd=1.5 as=0.1162 ps=1.11 w=0.83 l=0.15
X20 Y__label1xt8 n1__a_312_55t15 VPWR__label2xt19 VPWR__label2xt18 sky130_fd_pr__pfet_01v8 ad=0.1596 pd=1.42 as=0.23008 ps=1.55 w=1.14 l=0.15
Rw0 Y Y__label1xt0 290.469
Rw1 Y Y__label1xn1 238.407
Rw2 Y Y__label1xn4 27.8689
Rw3 Y Y__label1xt4 515.229
Rw4 Y Y__label1xt5 515.229
Rw5 Y__label1xn4 Y__label1xt3 501.011
Rw6 Y__label1xn4 Y__label1xt8 501.011
Rw7 Y__label1xn4 Y__label1xt6 515.229
Rw8 Y__label1xn4 Y__label1xt7 515.229
Rw9 Y__label1xn1 Y__label1xt1 24.1935
Rw10 Y__label1xn1 Y__label1xt2 24.1935
Rw11 Y__label1xt4 Y__label1xt5 58.702
Rw12 Y__label1xt6 Y__label1xt7 58.702
Rw13 Y__label1xt3 Y__label1xt8 50.8421
Rw14 A__label0xn0 A__label0xt1 449.868
Rw15 A__label0xn0 A__label0xt2 329.596
Rw16 A__label0xn0 A__label0xt0 273.363
Rw17 A A__label0xn0 154.43
Rw18 VPWR__label2xt20 VPWR__label2xt22 244.612
Rw19 VPWR__label2xt20 VPWR__label2xt21 299803
Rw20 VPWR__label2xt20 VPWR__label2xt23 2.28722e+06
Rw21 VPWR__label2xt21 VPWR__label2xt23 508965
Rw22 VPWR__label2xt14 VPWR__label2xt18 318.563
Rw23 VPWR__label2xt14 VPWR__label2xt8 244.612
Rw24 VPWR__label2xt18 VPWR__label2xt6 244.612
Rw25 VPWR__label2xt16 VPWR__label2xt22 318.563
Rw26 VPWR__label2xn9 VPWR__label2xt1 527.681
Rw27 VPWR__label2xn9 VPWR__label2xt3 527.681
Rw28 VPWR__label2xn9 VPWR__label2xt5 831.285
Rw29 VPWR__label2xn9 VPWR__label2xt7 831.285
Rw30 VPWR__label2xn9 VPWR__label2xt15 2952.42
Rw31 VPWR__label2xn9 VPWR__label2xt19 4475.68
Rw32 VPWR__label2xn9 VPWR__label2xt9 8063.79
Rw33 VPWR__label2xt2 VPWR__label2xt4 244.612
Rw34 VPWR__label2xt0 VPWR__label2xt2 244.612
Rw35 VPWR__label2xt4 VPWR__label2xt6 244.612
Rw36 VPWR__label2xt12 VPWR__label2xt8 244.612
Rw37 VPWR__label2xt10 VPWR__label2xt12 244.612
Rw38 VPWR__label2xt10 VPWR__label2xt16 244.612
Rw39 VPWR__label2xn30 VPWR__label2xt13 502.121
Rw40 VPWR__label2xn30 VPWR__label2xt11 397.474
Rw41 VPWR__label2xn30 VPWR__label2xt17 1658.13
Rw42 VPWR__label2xn30 VPWR__label2xt20 60112.2
Rw43 VPWR__label2xn30 VPWR__label2xt21 23630.9
Rw44 VPWR__label2xn30 VPWR__label2xt23 13901
Rw45 VPWR__label2xn30 VPWR__label2xt15 7730.15
Rw46 VPWR__label2xn30 VPWR__label2xt9 8900.71
Rw47 VPWR__label2xn30 VPWR__label2xn5 5974.97
Rw48 VPWR__label2xn30 VPWR__label2xn9 2921.43
Rw49 VPWR__label2xn30 VPWR__label2xt19 56480.7
Rw50 VPWR__label2xn17 VPWR__label2xt9 25.2935
Rw51 VPWR__label2xn17 VPWR__label2xt13 25.3033
Rw52 VPWR__label2xn17 VPWR__label2xn30 947.199
Rw53 VPWR__label2xn17 VPWR__label2xt15 56921.2
Rw54 VPWR__label2xn17 VPWR__label2xn5 43996.9
Rw55 VPWR__label2xn17 VPWR__label2xn9 21512
Rw56 VPWR__label2xn17 VPWR__label2xt19 415898
Rw57 VPWR__label2xt17 VPWR__label2xt23 99.4287
Rw58 VPWR__label2xt17 VPWR__label2xt21 315835
Rw59 VPWR__label2xt17 VPWR__label2xt20 1.22083e+06
Rw60 VPWR__label2xt15 VPWR__label2xt9 53.1594
Rw61 VPWR__label2xt15 VPWR__label2xt19 77.9215
Rw62 VPWR__label2xn5 VPWR__label2xn9 18.8247
Rw63 VPWR__label2xn5 VPWR__label2xt5 1412.81
Rw64 VPWR__label2xn5 VPWR__label2xt7 1412.81
Rw65 VPWR__label2xn5 VPWR__label2xt15 2782.93
Rw66 VPWR__label2xn5 VPWR__label2xt19 3216.96
Rw67 VPWR__label2xn5 VPWR__label2xt9 16492.2
Rw68 VPWR__label2xt19 VPWR__label2xt9 155899
Rw69 VPWR__label2xt11 VPWR__label2xt17 53.1874
Rw70 VPWR__label2xt11 VPWR__label2xt13 53.2921
Rw71 VPWR__label2xt11 VPWR__label2xt20 2.93687e+06
Rw72 VPWR__label2xt11 VPWR__label2xt21 984865
Rw73 VPWR__label2xt11 VPWR__label2xt23 265581
Rw74 VPWR__label2xt5 VPWR__label2xt7 50.7323
Rw75 VPWR__label2xt1 VPWR__label2xt3 50.7121
Rw76 VPWR VPWR__label2xn17 345.912
Rw77 VPWR VPWR__label2xn30 6.71582
Rw78 VPWR VPWR__label2xn5 10.4736
Rw79 VPWR VPWR__label2xn9 1.20476
Rw80 VPWR VPWR__label2xt15 347.517
Rw81 VPWR VPWR__label2xt19 743.592
Rw82 VPWR VPWR__label2xt20 967.698
Rw83 VPWR VPWR__label2xt21 413.543
Rw84 VPWR VPWR__label2xt23 811.383
Rw85 VPWR VPWR__label2xt17 364.763
Rw86 VPWR VPWR__label2xt11 718.224
Rw87 VPWR VPWR__label2xt9 630.791
Rw88 VGND__label3xt17 VGND__label3xt4 2228.13
Rw89 VGND__label3xt17 VGND__label3xt18 663658
Rw90 VGND__label3xt17 VGND__label3xt6 3.72703e+06
Rw91 VGND__label3xt15 VGND__label3xt7 2228.13
Rw92 VGND__label3xt11 VGND__label3xt9 967.775
Rw93 VGND__label3xt11 VGND__label3xt13 967.775
Rw94 VGND__label3xt13 VGND__label3xt15 967.775
Rw95 VGND__label3xt0 VGND__label3xt7 967.775
Rw96 VGND__label3xt0 VGND__label3xt2 967.775
Rw97 VGND__label3xt2 VGND__label3xt4 967.775
Rw98 VGND__label3xt10 VGND__label3xt16 313123
Rw99 VGND__label3xt10 VGND__label3xt12 147764
Rw100 VGND__label3xt10 VGND__label3xt14 147764
Rw101 VGND__label3xt10 VGND__label3xt8 714737
Rw102 VGND__label3xt16 VGND__label3xt8 50946
Rw103 VGND__label3xt18 VGND__label3xt6 145845
Rw104 VGND__label3xn26 VGND__label3xt1 375.231
Rw105 VGND__label3xn26 VGND__label3xt3 425.894
Rw106 VGND__label3xn26 VGND__label3xt5 4572.76
Rw107 VGND__label3xn26 VGND__label3xt8 1314.7
Rw108 VGND__label3xn26 VGND__label3xt17 309979
Rw109 VGND__label3xn26 VGND__label3xt18 24868.5
Rw110 VGND__label3xn26 VGND__label3xt6 37971.1
Rw111 VGND__label3xn26 VGND__label3xt16 40435.5
Rw112 VGND__label3xn26 VGND__label3xt10 567282
Rw113 VGND__label3xn26 VGND__label3xt12 643244
Rw114 VGND__label3xn26 VGND__label3xt14 643244
Rw115 VGND__label3xt1 VGND__label3xt8 69.8572
Rw116 VGND__label3xt1 VGND__label3xt3 70.1141
Rw117 VGND__label3xt1 VGND__label3xt16 586524
Rw118 VGND__label3xt1 VGND__label3xt10 8.22852e+06
Rw119 VGND__label3xt1 VGND__label3xt12 9.33037e+06
Rw120 VGND__label3xt1 VGND__label3xt14 9.33037e+06
Rw121 VGND__label3xt3 VGND__label3xt5 70.0401
Rw122 VGND__label3xn24 VGND__label3xt6 715.039
Rw123 VGND__label3xn24 VGND__label3xn26 34.9101
Rw124 VGND__label3xn24 VGND__label3xt3 531.779
Rw125 VGND__label3xn24 VGND__label3xt5 531.779
Rw126 VGND__label3xn24 VGND__label3xt18 7089.97
Rw127 VGND__label3xn24 VGND__label3xt17 113091
Rw128 VGND__label3xt12 VGND__label3xt14 58.8404
Rw129 VGND__label3xt12 VGND__label3xt16 206521
Rw130 VGND__label3xt12 VGND__label3xt8 810445
Rw131 VGND__label3xt14 VGND__label3xt16 206521
Rw132 VGND__label3xt14 VGND__label3xt8 810445
Rw133 VGND VGND__label3xt8 198.262
Rw134 VGND VGND__label3xn26 7.89143
Rw135 VGND VGND__label3xn24 8.03032
Rw136 VGND VGND__label3xt1 665.69
Rw137 VGND VGND__label3xt16 261.328
Rw138 VGND VGND__label3xt10 264.414
Rw139 VGND VGND__label3xt17 3406.09
Rw140 VGND VGND__label3xt18 273.259
Rw141 VGND VGND__label3xt6 417.231
Rw142 VGND VGND__label3xt12 498.378
Rw143 VGND VGND__label3xt14 498.378
Rw144 n1__a_312_55n1 n1__a_312_55n6 20.5777
Rw145 n1__a_312_55n1 n1__a_312_55t2 271.498
Rw146 n1__a_312_55n1 n1__a_312_55t0 739.181
Rw147 n1__a_312_55n1 n1__a_312_55t1 739.181
Rw148 n1__a_312_55t0 n1__a_312_55t1 69.587
Rw149 n1__a_312_55n5 n1__a_312_55n6 152
Rw150 n1__a_312_55n5 n1__a_312_55t10 287.824
Rw151 n1__a_312_55n5 n1__a_312_55t20 287.824
Rw152 n1__a_312_55n5 n1__a_312_55t19 764.905
Rw153 n1__a_312_55n10 n1__a_312_55n6 225.885
Rw154 n1__a_312_55n10 n1__a_312_55t6 273.363
Rw155 n1__a_312_55n10 n1__a_312_55t15 279.791
Rw156 n1__a_312_55n10 n1__a_312_55n8 363.74
Rw157 n1__a_312_55n10 n1__a_312_55t14 752.863
Rw158 n1__a_312_55n10 n1__a_312_55t5 735.941
Rw159 n1__a_312_55n8 n1__a_312_55t13 285.988
Rw160 n1__a_312_55n8 n1__a_312_55t4 279.56
Rw161 n1__a_312_55n8 n1__a_312_55t12 658.673
Rw162 n1__a_312_55n8 n1__a_312_55t3 643.869
Rw163 n1__a_312_55n8 n1__a_312_55t11 976.907
Rw164 n1__a_312_55n8 n1__a_312_55t14 911.919
Rw165 n1__a_312_55n8 n1__a_312_55t5 891.423
Rw166 n1__a_312_55t14 n1__a_312_55t5 1845.05
Rw167 n1__a_312_55t12 n1__a_312_55t3 1332.67
Rw168 n1__a_312_55t11 n1__a_312_55t12 2021.98
Rw169 n1__a_312_55t11 n1__a_312_55t3 1976.54
Rw170 n1__a_312_55n3 n1__a_312_55t18 294.021
Rw171 n1__a_312_55n3 n1__a_312_55t8 294.021
Rw172 n1__a_312_55n3 n1__a_312_55t17 664.366
Rw173 n1__a_312_55n3 n1__a_312_55t7 664.366
Rw174 n1__a_312_55n3 n1__a_312_55t16 976.578
Rw175 n1__a_312_55n3 n1__a_312_55n5 359.462
Rw176 n1__a_312_55n3 n1__a_312_55t19 926.505
Rw177 n1 n1__a_312_55n5 764.905
Rw178 n1 n1__a_312_55n3 926.505
Rw179 n1 n1__a_312_55t19 1971.53
Rw180 n1__a_312_55t17 n1__a_312_55t7 1413.72
Rw181 n1__a_312_55t16 n1__a_312_55t17 2078.08
Rw182 n1__a_312_55t16 n1__a_312_55t7 2078.08
Cw0 A__label0xn0 VGND 1.19105e-16
Cw1 A__label0xn0 VPWR__label2xn17 4.8175e-17
Cw2 A__label0xn0 VPWR__label2xn5 4.8175e-17
Cw3 A__label0xn0 n1__a_312_55n10 3.62125e-17
Cw4 A__label0xn0 n1__a_312_55n6 3.62125e-17
Cw5 A__label0xt1 VGND 5.95525e-17
Cw6 A__label0xt1 VPWR__label2xt15 4.8175e-17
Cw7 A__label0xt1 n1__a_312_55t1 3.62125e-17
Cw8 A__label0xt2 VGND 5.95525e-17
Cw9 A__label0xt2 VPWR__label2xt22 4.8175e-17
Cw10 A__label0xt2 n1__a_312_55t2 3.62125e-17
Cw11 VGND VPWR__label2xn17 5.30168e-16
Cw12 VGND VPWR__label2xn5 5.30168e-16
Cw13 VGND VPWR__label2xt15 5.30168e-16
Cw14 VGND VPWR__label2xt22 5.30168e-16
Cw15 VGND Y__label1xn1 7.952e-17
Cw16 VGND Y__label1xn4 7.952e-17
Cw17 VGND Y__label1xt0 7.952e-17
Cw18 VGND Y__label1xt4 7.952e-17
Cw19 VGND n1__a_312_55n10 3.21603e-16
Cw20 VGND n1__a_312_55n6 3.21603e-16
Cw21 VGND n1__a_312_55t1 3.21603e-16
Cw22 VGND n1__a_312_55t2 3.21603e-16
Cw23 VPWR__label2xn17 Y__label1xn1 1.26115e-16
Cw24 VPWR__label2xn17 n1__a_312_55n10 2.3809e-16
Cw25 VPWR__label2xn5 Y__label1xn4 1.26115e-16
Cw26 VPWR__label2xn5 n1__a_312_55n6 2.3809e-16
Cw27 VPWR__label2xt15 Y__label1xt0 1.26115e-16
Cw28 VPWR__label2xt15 n1__a_312_55t1 2.3809e-16
Cw29 VPWR__label2xt22 Y__label1xt4 1.26115e-16
Cw30 VPWR__label2xt22 n1__a_312_55t2 2.3809e-16
Cw31 Y__label1xn1 n1__a_312_55n10 6.6935e-17
Cw32 Y__label1xn4 n1__a_312_55n6 6.6935e-17
Cw33 Y__label1xt0 n1__a_312_55t1 6.6935e-17
Cw34 Y__label1xt4 n1__a_312_55t2 6.6935e-17
.ends CLKBUFX4
