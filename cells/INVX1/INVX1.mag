magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -36 260 228 719
<< nmos >>
rect 81 71 111 185
<< pmos >>
rect 81 304 111 595
<< ndiff >>
rect 28 145 81 185
rect 28 111 36 145
rect 70 111 81 145
rect 28 71 81 111
rect 111 145 164 185
rect 111 111 122 145
rect 156 111 164 145
rect 111 71 164 111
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
rect 28 304 81 330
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
rect 111 304 164 330
<< ndiffc >>
rect 36 111 70 145
rect 122 111 156 145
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
rect 81 273 111 304
rect 41 257 111 273
rect 41 223 51 257
rect 85 223 111 257
rect 41 207 111 223
rect 81 185 111 207
rect 81 45 111 71
<< polycont >>
rect 51 223 85 257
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
rect 31 257 85 273
rect 31 223 51 257
rect 31 207 85 223
rect 36 145 70 161
rect 36 17 70 111
rect 122 145 156 330
rect 122 95 156 111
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
rlabel locali 31 207 85 273 0 A
port 1 nsew signal input
rlabel locali 122 207 156 273 0 Y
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
string MASKHINTS_NSDM -26 622 218 710 -26 44 218 279
string MASKHINTS_PSDM -26 279 218 622 -26 -44 218 44
<< end >>
