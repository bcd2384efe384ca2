magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 96 666
<< locali >>
rect 0 649 31 683
rect 65 649 96 683
rect 0 -17 31 17
rect 65 -17 96 17
<< viali >>
rect 31 649 65 683
rect 31 -17 65 17
<< metal1 >>
rect 0 683 96 725
rect 0 649 31 683
rect 65 649 96 683
rect 0 607 96 649
rect 0 17 96 59
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 -59 96 -17
<< labels >>
rlabel metal1 0 607 96 725 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -59 96 59 0 VGND
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 666
string LEFclass CORE SPACER
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 96 332
string MASKHINTS_PSDM 0 332 96 666
<< end >>
