magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 244 96 666
<< metal1 >>
rect 0 607 96 725
rect 0 -59 96 59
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
string MASKHINTS_NSDM 0 0 96 262
string MASKHINTS_PSDM 0 262 96 666
<< end >>
