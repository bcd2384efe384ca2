* CLKBUFX4, extracted by Magic
.subckt CLKBUFX4 A Y VPWR VGND
X0 VGND__label3xt3 n1__a_311_368t8 VGND__label3xt3 VGND__label3xt2 sky130_fd_pr__nfet_01v8 ad=0.077 pd=0.83 as=0 ps=0 w=0.55 l=0.15
X1 VPWR__label2xt13 n1__a_311_368t18 VPWR__label2xt13 VPWR__label2xt12 sky130_fd_pr__pfet_01v8 ad=0.1701 pd=1.495 as=0 ps=0 w=1.215 l=0.15
X2 VGND__label3xt8 n1__a_311_368t10 VGND__label3xt7 VGND__label3xt6 sky130_fd_pr__nfet_01v8 ad=0.14575 pd=1.63 as=0 ps=0 w=0.55 l=0.15
X3 n1__a_311_368t0 A__label0xt1 VPWR__label2xt22 VPWR__label2xt21 sky130_fd_pr__pfet_01v8 ad=0.38273 pd=3.06 as=0.32197 ps=2.96 w=1.215 l=0.15
X4 VGND__label3xt10 n1__a_311_368t7 VGND__label3xt10 VGND__label3xt9 sky130_fd_pr__nfet_01v8 ad=0.077 pd=0.83 as=0 ps=0 w=0.55 l=0.15
X5 Y__label1xt7 n1__a_311_368t3 VGND__label3xt18 VGND__label3xt17 sky130_fd_pr__nfet_01v8 ad=0.0644 pd=0.74 as=0.0644 ps=0.74 w=0.46 l=0.15
X6 VGND__label3xt5 n1 VGND__label3xt5 VGND__label3xt4 sky130_fd_pr__nfet_01v8 ad=0.077 pd=0.83 as=0 ps=0 w=0.55 l=0.15
X7 Y__label1xt6 n1__a_311_368t5 VGND__label3xt14 VGND__label3xt13 sky130_fd_pr__nfet_01v8 ad=0.0644 pd=0.74 as=0.1219 ps=1.45 w=0.46 l=0.15
X8 VPWR__label2xt9 n1__a_311_368t17 VPWR__label2xt9 VPWR__label2xt8 sky130_fd_pr__pfet_01v8 ad=0.1701 pd=1.495 as=0 ps=0 w=1.215 l=0.15
X9 Y__label1xt4 n1__a_311_368t14 VPWR__label2xt7 VPWR__label2xt6 sky130_fd_pr__pfet_01v8 ad=0.154 pd=1.38 as=0.24072 ps=1.625 w=1.1 l=0.15
X10 VGND__label3xt12 n1__a_311_368t4 Y__label1xt5 VGND__label3xt11 sky130_fd_pr__nfet_01v8 ad=0.0644 pd=0.74 as=0.0644 ps=0.74 w=0.46 l=0.15
X11 VPWR__label2xt18 n1__a_311_368t20 VPWR__label2xt17 VPWR__label2xt16 sky130_fd_pr__pfet_01v8 ad=0.32197 pd=2.96 as=0 ps=0 w=1.215 l=0.15
X12 VPWR__label2xt15 n1__a_311_368t16 VPWR__label2xt15 VPWR__label2xt14 sky130_fd_pr__pfet_01v8 ad=0.1701 pd=1.495 as=0 ps=0 w=1.215 l=0.15
X13 n1__a_311_368t1 A__label0xt0 VGND__label3xt20 VGND__label3xt19 sky130_fd_pr__nfet_01v8 ad=0.1219 pd=1.45 as=0.1219 ps=1.45 w=0.46 l=0.2
X14 Y__label1xt2 n1__a_311_368t12 VPWR__label2xt3 VPWR__label2xt2 sky130_fd_pr__pfet_01v8 ad=0.154 pd=1.38 as=0.154 ps=1.38 w=1.1 l=0.15
X15 VPWR__label2xt5 n1__a_311_368t13 Y__label1xt3 VPWR__label2xt4 sky130_fd_pr__pfet_01v8 ad=0.154 pd=1.38 as=0.154 ps=1.38 w=1.1 l=0.15
X16 VPWR__label2xt11 n1__a_311_368t19 VPWR__label2xt11 VPWR__label2xt10 sky130_fd_pr__pfet_01v8 ad=0.1701 pd=1.495 as=0 ps=0 w=1.215 l=0.15
X17 VPWR__label2xt20 n1__a_311_368t15 VPWR__label2xt20 VPWR__label2xt19 sky130_fd_pr__pfet_01v8 ad=0.1701 pd=1.495 as=0 ps=0 w=1.215 l=0.15
X18 VGND__label3xt16 n1__a_311_368t6 VGND__label3xt16 VGND__label3xt15 sky130_fd_pr__nfet_01v8 ad=0.077 pd=0.83 as=0 ps=0 w=0.55 l=0.15
X19 VPWR__label2xt1 n1__a_311_368t11 Y__label1xt1 VPWR__label2xt0 sky130_fd_pr__pfet_01v8 ad=0.2915 pd=2.73 as=0.154 ps=1.38 w=1.1 l=0.15
X20 VGND__label3xt1 n1__a_311_368t2 Y__label1xt0 VGND__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.1219 pd=1.45 as=0.0644 ps=0.74 w=0.46 l=0.15
Rw0 Y__label1xn2 Y__label1xt1 504.899
Rw1 Y__label1xn2 Y__label1xt2 504.899
Rw2 Y__label1xn1 Y__label1xn2 249
Rw3 Y__label1xn1 Y__label1xt0 36.5222
Rw4 Y__label1xn1 Y__label1xt7 36.5222
Rw5 Y__label1xn5 Y__label1xt3 504.903
Rw6 Y__label1xn5 Y__label1xt4 504.903
Rw7 Y__label1xn5 Y__label1xt5 534.522
Rw8 Y__label1xn5 Y__label1xt6 534.522
Rw9 Y__label1xt5 Y__label1xt6 78.4013
Rw10 Y__label1xt1 Y__label1xt2 52.7668
Rw11 Y__label1xt3 Y__label1xt4 52.7668
Rw12 Y Y__label1xn2 13.9347
Rw13 Y Y__label1xn5 13.9347
Rw14 A__label0xn0 A__label0xt1 306.807
Rw15 A__label0xn0 A__label0xt0 224.732
Rw16 A A__label0xn0 154.268
Rw17 VPWR__label2xt21 VPWR__label2xt22 200621
Rw18 VPWR__label2xt16 VPWR__label2xt21 568.862
Rw19 VPWR__label2xt19 VPWR__label2xt6 318.563
Rw20 VPWR__label2xt1 VPWR__label2xt3 243001
Rw21 VPWR__label2xt1 VPWR__label2xt5 243001
Rw22 VPWR__label2xt18 VPWR__label2xt22 164195
Rw23 VPWR__label2xt18 VPWR__label2xt21 1.14382e+06
Rw24 VPWR__label2xt2 VPWR__label2xt4 244.612
Rw25 VPWR__label2xt0 VPWR__label2xt2 244.612
Rw26 VPWR__label2xt4 VPWR__label2xt6 244.612
Rw27 VPWR__label2xt14 VPWR__label2xt19 244.612
Rw28 VPWR__label2xt14 VPWR__label2xt8 244.612
Rw29 VPWR__label2xt12 VPWR__label2xt8 244.612
Rw30 VPWR__label2xt10 VPWR__label2xt12 244.612
Rw31 VPWR__label2xt10 VPWR__label2xt16 244.612
Rw32 VPWR__label2xn22 VPWR__label2xt13 22.6997
Rw33 VPWR__label2xn22 VPWR__label2xt11 22.7001
Rw34 VPWR__label2xn22 VPWR__label2xn33 242.017
Rw35 VPWR__label2xn22 VPWR__label2xt9 1.06823e+06
Rw36 VPWR__label2xn22 VPWR__label2xt15 4.81984e+06
Rw37 VPWR__label2xn22 VPWR__label2xn6 3.84924e+06
Rw38 VPWR__label2xn22 VPWR__label2xt20 2.83169e+07
Rw39 VPWR__label2xn6 VPWR__label2xt7 523.741
Rw40 VPWR__label2xn6 VPWR__label2xt20 433.455
Rw41 VPWR__label2xn6 VPWR__label2xn7 29.8757
Rw42 VPWR__label2xn6 VPWR__label2xt3 14855
Rw43 VPWR__label2xn6 VPWR__label2xt5 14855
Rw44 VPWR__label2xn6 VPWR__label2xt1 167231
Rw45 VPWR__label2xn6 VPWR__label2xt15 2614.27
Rw46 VPWR__label2xn6 VPWR__label2xt9 14041
Rw47 VPWR__label2xn6 VPWR__label2xt13 92657.3
Rw48 VPWR__label2xt20 VPWR__label2xt7 77.4595
Rw49 VPWR__label2xt20 VPWR__label2xt9 103292
Rw50 VPWR__label2xn33 VPWR__label2xt11 4442.71
Rw51 VPWR__label2xn33 VPWR__label2xt17 4442.71
Rw52 VPWR__label2xn33 VPWR__label2xt9 1681.13
Rw53 VPWR__label2xn33 VPWR__label2xt13 2059.97
Rw54 VPWR__label2xn33 VPWR__label2xt21 90042.6
Rw55 VPWR__label2xn33 VPWR__label2xt22 26069.9
Rw56 VPWR__label2xn33 VPWR__label2xt18 40134.1
Rw57 VPWR__label2xn33 VPWR__label2xt15 7585.21
Rw58 VPWR__label2xn33 VPWR__label2xn6 6057.73
Rw59 VPWR__label2xn33 VPWR__label2xt20 44563.6
Rw60 VPWR__label2xn31 VPWR__label2xt18 729.086
Rw61 VPWR__label2xn31 VPWR__label2xn33 34.9182
Rw62 VPWR__label2xn31 VPWR__label2xt11 575
Rw63 VPWR__label2xn31 VPWR__label2xt17 575
Rw64 VPWR__label2xn31 VPWR__label2xt22 7479.34
Rw65 VPWR__label2xn31 VPWR__label2xt21 32837.1
Rw66 VPWR__label2xt3 VPWR__label2xt5 52.6504
Rw67 VPWR__label2xt11 VPWR__label2xt17 47.519
Rw68 VPWR__label2xt13 VPWR__label2xt9 47.4636
Rw69 VPWR__label2xt13 VPWR__label2xt15 116021
Rw70 VPWR__label2xt13 VPWR__label2xt20 681631
Rw71 VPWR__label2xt15 VPWR__label2xt9 47.4231
Rw72 VPWR__label2xt15 VPWR__label2xt20 47.4341
Rw73 VPWR__label2xn7 VPWR__label2xt1 278.539
Rw74 VPWR__label2xn7 VPWR__label2xt3 558.608
Rw75 VPWR__label2xn7 VPWR__label2xt5 558.608
Rw76 VPWR__label2xn14 VPWR__label2xn6 20.2175
Rw77 VPWR__label2xn14 VPWR__label2xn7 0.204776
Rw78 VPWR__label2xn14 VPWR__label2xt3 28383.2
Rw79 VPWR__label2xn14 VPWR__label2xt5 28383.2
Rw80 VPWR__label2xn14 VPWR__label2xt1 319526
Rw81 VPWR__label2xn14 VPWR__label2xt20 845.423
Rw82 VPWR__label2xn14 VPWR__label2xt15 523.832
Rw83 VPWR__label2xn14 VPWR__label2xt9 1168.41
Rw84 VPWR__label2xn14 VPWR__label2xt13 7710.39
Rw85 VPWR__label2xn14 VPWR__label2xn22 320311
Rw86 VPWR__label2xn14 VPWR__label2xn33 504.089
Rw87 VPWR VPWR__label2xn14 0.204183
Rw88 VPWR VPWR__label2xn33 8.02644
Rw89 VPWR VPWR__label2xn31 8.02939
Rw90 VPWR VPWR__label2xn6 379.074
Rw91 VPWR VPWR__label2xt20 2788.65
Rw92 VPWR VPWR__label2xt15 743.75
Rw93 VPWR VPWR__label2xt9 440.245
Rw94 VPWR VPWR__label2xt13 777.895
Rw95 VPWR VPWR__label2xn22 32315.9
Rw96 VPWR VPWR__label2xt21 989.399
Rw97 VPWR VPWR__label2xt22 286.459
Rw98 VPWR VPWR__label2xt18 440.998
Rw99 VGND__label3xt19 VGND__label3xt6 2194.37
Rw100 VGND__label3xt19 VGND__label3xt20 675166
Rw101 VGND__label3xt19 VGND__label3xt8 3.38299e+06
Rw102 VGND__label3xt15 VGND__label3xt9 967.775
Rw103 VGND__label3xt13 VGND__label3xt15 2228.13
Rw104 VGND__label3xt0 VGND__label3xt17 967.775
Rw105 VGND__label3xt11 VGND__label3xt17 967.775
Rw106 VGND__label3xt11 VGND__label3xt13 967.775
Rw107 VGND__label3xt2 VGND__label3xt9 967.775
Rw108 VGND__label3xt2 VGND__label3xt4 967.775
Rw109 VGND__label3xt4 VGND__label3xt6 967.775
Rw110 VGND__label3xt1 VGND__label3xt18 132164
Rw111 VGND__label3xt1 VGND__label3xt12 132164
Rw112 VGND__label3xt1 VGND__label3xt16 319273
Rw113 VGND__label3xt1 VGND__label3xt14 227927
Rw114 VGND__label3xt1 VGND__label3xt10 1.29821e+06
Rw115 VGND__label3xt1 VGND__label3xt3 8.60147e+06
Rw116 VGND__label3xt14 VGND__label3xt16 39415.4
Rw117 VGND__label3xt14 VGND__label3xt18 173155
Rw118 VGND__label3xt14 VGND__label3xt3 2.11207e+06
Rw119 VGND__label3xt20 VGND__label3xt8 140371
Rw120 VGND__label3xt16 VGND__label3xt18 450517
Rw121 VGND__label3xt16 VGND__label3xt3 87834.7
Rw122 VGND__label3xn3 VGND__label3xt3 377.785
Rw123 VGND__label3xn3 VGND__label3xt5 470.57
Rw124 VGND__label3xn3 VGND__label3xn30 32.7228
Rw125 VGND__label3xn3 VGND__label3xt10 1563.22
Rw126 VGND__label3xn3 VGND__label3xt19 327233
Rw127 VGND__label3xn3 VGND__label3xt20 26144.2
Rw128 VGND__label3xn3 VGND__label3xt8 33550.4
Rw129 VGND__label3xn3 VGND__label3xt16 6043.36
Rw130 VGND__label3xn3 VGND__label3xt18 967333
Rw131 VGND__label3xn3 VGND__label3xt12 967333
Rw132 VGND__label3xn3 VGND__label3xt1 591814
Rw133 VGND__label3xn3 VGND__label3xt14 145318
Rw134 VGND__label3xn30 VGND__label3xt5 470.57
Rw135 VGND__label3xn30 VGND__label3xt7 470.57
Rw136 VGND__label3xn30 VGND__label3xt8 1065.81
Rw137 VGND__label3xn30 VGND__label3xt19 174067
Rw138 VGND__label3xn30 VGND__label3xt20 10990
Rw139 VGND__label3xt18 VGND__label3xt3 1.40593e+07
Rw140 VGND__label3xt12 VGND__label3xt18 78.8615
Rw141 VGND__label3xt12 VGND__label3xt16 450517
Rw142 VGND__label3xt12 VGND__label3xt14 173155
Rw143 VGND__label3xt12 VGND__label3xt3 1.40593e+07
Rw144 VGND__label3xt10 VGND__label3xt16 65.0125
Rw145 VGND__label3xt10 VGND__label3xt3 65.1456
Rw146 VGND__label3xt10 VGND__label3xt18 2.12195e+06
Rw147 VGND__label3xt10 VGND__label3xt12 2.12195e+06
Rw148 VGND__label3xt10 VGND__label3xt14 318772
Rw149 VGND__label3xt3 VGND__label3xt5 65.3329
Rw150 VGND__label3xt5 VGND__label3xt7 65.3329
Rw151 VGND VGND__label3xt16 179.65
Rw152 VGND VGND__label3xn3 8.18614
Rw153 VGND VGND__label3xt10 295.12
Rw154 VGND VGND__label3xt3 661.762
Rw155 VGND VGND__label3xn30 12.0904
Rw156 VGND VGND__label3xt19 3416.93
Rw157 VGND VGND__label3xt20 272.995
Rw158 VGND VGND__label3xt8 350.329
Rw159 VGND VGND__label3xt18 499.364
Rw160 VGND VGND__label3xt12 499.364
Rw161 VGND VGND__label3xt1 268.703
Rw162 VGND VGND__label3xt14 266.515
Rw163 n1__a_311_368n6 n1__a_311_368t1 325.484
Rw164 n1__a_311_368n6 n1__a_311_368t0 303.462
Rw165 n1__a_311_368n6 n1__a_311_368t5 1405.56
Rw166 n1__a_311_368n6 n1__a_311_368t14 1359.76
Rw167 n1__a_311_368n6 n1__a_311_368n9 541.94
Rw168 n1__a_311_368n5 n1__a_311_368n6 152
Rw169 n1__a_311_368n5 n1__a_311_368t10 281.397
Rw170 n1__a_311_368n5 n1__a_311_368t20 266.937
Rw171 n1__a_311_368n5 n1__a_311_368t19 721.039
Rw172 n1__a_311_368t14 n1__a_311_368t5 1677.49
Rw173 n1__a_311_368n9 n1__a_311_368t13 292.413
Rw174 n1__a_311_368n9 n1__a_311_368t4 302.053
Rw175 n1__a_311_368n9 n1__a_311_368t5 668.572
Rw176 n1__a_311_368n9 n1__a_311_368t14 646.787
Rw177 n1__a_311_368n9 n1__a_311_368t12 705.251
Rw178 n1__a_311_368n9 n1__a_311_368t3 728.501
Rw179 n1__a_311_368n9 n1__a_311_368t11 1361.12
Rw180 n1__a_311_368n9 n1__a_311_368t2 1405.99
Rw181 n1__a_311_368t12 n1__a_311_368t3 1541.71
Rw182 n1__a_311_368t12 n1__a_311_368t2 2975.46
Rw183 n1__a_311_368t11 n1__a_311_368t2 1015.53
Rw184 n1__a_311_368t11 n1__a_311_368t12 2880.5
Rw185 n1__a_311_368t11 n1__a_311_368t3 2975.46
Rw186 n1__a_311_368t2 n1__a_311_368t3 3073.56
Rw187 n1__a_311_368n3 n1__a_311_368t18 273.134
Rw188 n1__a_311_368n3 n1__a_311_368t8 287.594
Rw189 n1__a_311_368n3 n1__a_311_368t17 815.667
Rw190 n1__a_311_368n3 n1__a_311_368t7 858.849
Rw191 n1__a_311_368n3 n1__a_311_368n5 364.759
Rw192 n1__a_311_368n3 n1__a_311_368t19 873.371
Rw193 n1__a_311_368n1 n1__a_311_368t16 273.134
Rw194 n1__a_311_368n1 n1__a_311_368t6 287.594
Rw195 n1__a_311_368n1 n1__a_311_368t15 411.308
Rw196 n1__a_311_368n1 n1__a_311_368n3 412.629
Rw197 n1__a_311_368n1 n1__a_311_368t17 815.667
Rw198 n1__a_311_368n1 n1__a_311_368t7 858.849
Rw199 n1 n1__a_311_368n5 759.211
Rw200 n1 n1__a_311_368n3 919.608
Rw201 n1 n1__a_311_368t19 1817.84
Rw202 n1__a_311_368t17 n1__a_311_368t7 1697.73
Rw203 n1__a_311_368t0 n1__a_311_368t1 4493.7
Cw0 A__label0xn0 VGND 1.097e-16
Cw1 A__label0xn0 VPWR__label2xn22 2.371e-17
Cw2 A__label0xn0 VPWR__label2xn7 2.371e-17
Cw3 A__label0xn0 n1__a_311_368n1 2.19175e-17
Cw4 A__label0xn0 n1__a_311_368n6 2.19175e-17
Cw5 A__label0xt0 VGND 5.485e-17
Cw6 A__label0xt0 VPWR__label2xt16 2.371e-17
Cw7 A__label0xt0 n1__a_311_368t0 2.19175e-17
Cw8 A__label0xt1 VGND 5.485e-17
Cw9 A__label0xt1 VPWR__label2xt22 2.371e-17
Cw10 A__label0xt1 n1__a_311_368t19 2.19175e-17
Cw11 VGND VPWR__label2xn22 5.42468e-16
Cw12 VGND VPWR__label2xn7 5.42468e-16
Cw13 VGND VPWR__label2xt16 5.42468e-16
Cw14 VGND VPWR__label2xt22 5.42468e-16
Cw15 VGND Y__label1xn1 6.246e-17
Cw16 VGND Y__label1xn2 6.246e-17
Cw17 VGND Y__label1xn5 6.246e-17
Cw18 VGND Y__label1xt3 6.246e-17
Cw19 VGND n1__a_311_368n1 3.50275e-16
Cw20 VGND n1__a_311_368n6 3.50275e-16
Cw21 VGND n1__a_311_368t0 3.50275e-16
Cw22 VGND n1__a_311_368t19 3.50275e-16
Cw23 VPWR__label2xn22 Y__label1xn1 9.377e-17
Cw24 VPWR__label2xn22 n1__a_311_368n1 2.47933e-16
Cw25 VPWR__label2xn7 Y__label1xn2 9.377e-17
Cw26 VPWR__label2xn7 n1__a_311_368n6 2.47933e-16
Cw27 VPWR__label2xt16 Y__label1xn5 9.377e-17
Cw28 VPWR__label2xt16 n1__a_311_368t0 2.47933e-16
Cw29 VPWR__label2xt22 Y__label1xt3 9.377e-17
Cw30 VPWR__label2xt22 n1__a_311_368t19 2.47933e-16
Cw31 Y__label1xn1 n1__a_311_368n1 5.5815e-17
Cw32 Y__label1xn2 n1__a_311_368n6 5.5815e-17
Cw33 Y__label1xn5 n1__a_311_368t0 5.5815e-17
Cw34 Y__label1xt3 n1__a_311_368t19 5.5815e-17
.ends CLKBUFX4
