magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -36 260 132 719
<< metal1 >>
rect 0 618 96 714
rect 0 -48 96 48
<< labels >>
rlabel metal1 0 618 96 714 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -48 96 48 0 VGND
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 666
string LEFclass CORE SPACER
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM -26 622 122 710 -26 44 122 278
string MASKHINTS_PSDM -26 278 122 622 -26 -44 122 44
<< end >>
