magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 244 192 666
<< psubdiff >>
rect 27 160 165 185
rect 61 126 131 160
rect 27 101 165 126
<< nsubdiff >>
rect 36 515 156 565
rect 70 481 122 515
rect 36 447 156 481
rect 70 413 122 447
rect 36 363 156 413
<< psubdiffcont >>
rect 27 126 61 160
rect 131 126 165 160
<< nsubdiffcont >>
rect 36 481 70 515
rect 122 481 156 515
rect 36 413 70 447
rect 122 413 156 447
<< locali >>
rect 36 647 70 649
rect 36 515 70 613
rect 36 447 70 481
rect 36 397 70 413
rect 122 647 156 649
rect 122 515 156 613
rect 122 447 156 481
rect 122 397 156 413
rect 27 160 61 176
rect 27 53 61 126
rect 27 17 61 19
rect 131 160 165 176
rect 131 53 165 126
rect 131 17 165 19
<< viali >>
rect 36 613 70 647
rect 122 613 156 647
rect 27 19 61 53
rect 131 19 165 53
<< metal1 >>
rect 0 647 192 725
rect 0 613 36 647
rect 70 613 122 647
rect 156 613 192 647
rect 0 607 192 613
rect 0 53 192 59
rect 0 19 27 53
rect 61 19 131 53
rect 165 19 192 53
rect 0 -59 192 19
<< labels >>
rlabel metal1 0 607 192 725 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -59 192 59 0 VGND
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 666
string LEFclass CORE WELLTAP
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 338 192 590 0 0 192 76
string MASKHINTS_PSDM 0 590 192 666 0 76 192 338
<< end >>
