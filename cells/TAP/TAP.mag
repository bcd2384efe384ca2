magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 288 666
<< psubdiff >>
rect 101 183 187 231
rect 101 149 127 183
rect 161 149 187 183
rect 101 101 187 149
<< nsubdiff >>
rect 101 516 187 565
rect 101 482 127 516
rect 161 482 187 516
rect 101 433 187 482
<< psubdiffcont >>
rect 127 149 161 183
<< nsubdiffcont >>
rect 127 482 161 516
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 288 683
rect 127 516 161 649
rect 127 466 161 482
rect 127 183 161 199
rect 127 17 161 149
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
<< metal1 >>
rect 0 683 288 725
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 288 683
rect 0 607 288 649
rect 0 17 288 59
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 0 -59 288 -17
<< labels >>
rlabel metal1 0 607 288 725 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -59 288 59 0 VGND
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 666
string LEFclass CORE WELLTAP
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 76 408 212 590 0 256 288 332 0 76 76 256 212 76 288 256 0 0 288 76
string MASKHINTS_PSDM 0 590 288 666 0 408 76 590 212 408 288 590 0 332 288 408 76 76 212 256
<< end >>
