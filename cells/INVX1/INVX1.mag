magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -36 260 228 719
<< nmos >>
rect 81 71 111 184
<< pmos >>
rect 81 303 111 595
<< ndiff >>
rect 28 144 81 184
rect 28 110 36 144
rect 70 110 81 144
rect 28 71 81 110
rect 111 144 164 184
rect 111 110 122 144
rect 156 110 164 144
rect 111 71 164 110
<< pdiff >>
rect 28 568 81 595
rect 28 534 36 568
rect 70 534 81 568
rect 28 500 81 534
rect 28 466 36 500
rect 70 466 81 500
rect 28 432 81 466
rect 28 398 36 432
rect 70 398 81 432
rect 28 364 81 398
rect 28 330 36 364
rect 70 330 81 364
rect 28 303 81 330
rect 111 568 164 595
rect 111 534 122 568
rect 156 534 164 568
rect 111 500 164 534
rect 111 466 122 500
rect 156 466 164 500
rect 111 432 164 466
rect 111 398 122 432
rect 156 398 164 432
rect 111 364 164 398
rect 111 330 122 364
rect 156 330 164 364
rect 111 303 164 330
<< ndiffc >>
rect 36 110 70 144
rect 122 110 156 144
<< pdiffc >>
rect 36 534 70 568
rect 36 466 70 500
rect 36 398 70 432
rect 36 330 70 364
rect 122 534 156 568
rect 122 466 156 500
rect 122 398 156 432
rect 122 330 156 364
<< psubdiff >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 192 17
<< nsubdiff >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 192 683
<< psubdiffcont >>
rect 31 -17 65 17
rect 127 -17 161 17
<< nsubdiffcont >>
rect 31 649 65 683
rect 127 649 161 683
<< poly >>
rect 81 595 111 621
rect 81 272 111 303
rect 41 256 111 272
rect 41 222 51 256
rect 85 222 111 256
rect 41 206 111 222
rect 81 184 111 206
rect 81 45 111 71
<< polycont >>
rect 51 222 85 256
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 192 683
rect 36 568 70 649
rect 36 500 70 534
rect 36 432 70 466
rect 36 364 70 398
rect 36 314 70 330
rect 122 568 156 584
rect 122 500 156 534
rect 122 432 156 466
rect 122 364 156 398
rect 31 256 85 272
rect 31 222 51 256
rect 31 206 85 222
rect 36 144 70 160
rect 36 17 70 110
rect 122 144 156 330
rect 122 94 156 110
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 192 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 31 -17 65 17
rect 127 -17 161 17
<< metal1 >>
rect 0 683 192 714
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 192 683
rect 0 618 192 649
rect 0 17 192 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 192 17
rect 0 -48 192 -17
<< labels >>
rlabel locali 31 206 85 272 0 A
port 1 nsew signal input
rlabel locali 122 206 156 272 0 Y
port 2 nsew signal output
rlabel metal1 0 618 192 714 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -48 192 48 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 666
string LEFclass CORE
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM -26 622 218 710 -26 44 218 278
string MASKHINTS_PSDM -26 278 218 622 -26 -44 218 44
<< end >>
