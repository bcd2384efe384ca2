magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -36 260 228 719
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
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 192 683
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
rlabel metal1 0 618 192 714 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -48 192 48 0 VGND
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 666
string LEFclass CORE WELLTAP
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM -26 622 218 710 -26 44 218 278
string MASKHINTS_PSDM -26 278 218 622 -26 -44 218 44
<< end >>
