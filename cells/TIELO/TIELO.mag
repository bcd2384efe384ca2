magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 384 666
<< nmos >>
rect 253 55 283 147
<< pmos >>
rect 253 368 283 611
<< ndiff >>
rect 200 118 253 147
rect 200 84 208 118
rect 242 84 253 118
rect 200 55 253 84
rect 283 118 336 147
rect 283 84 294 118
rect 328 84 336 118
rect 283 55 336 84
<< pdiff >>
rect 200 578 253 611
rect 200 544 208 578
rect 242 544 253 578
rect 200 510 253 544
rect 200 476 208 510
rect 242 476 253 510
rect 200 442 253 476
rect 200 408 208 442
rect 242 408 253 442
rect 200 368 253 408
rect 283 574 336 611
rect 283 540 294 574
rect 328 540 336 574
rect 283 506 336 540
rect 283 472 294 506
rect 328 472 336 506
rect 283 438 336 472
rect 283 404 294 438
rect 328 404 336 438
rect 283 368 336 404
<< ndiffc >>
rect 208 84 242 118
rect 294 84 328 118
<< pdiffc >>
rect 208 544 242 578
rect 208 476 242 510
rect 208 408 242 442
rect 294 540 328 574
rect 294 472 328 506
rect 294 404 328 438
<< psubdiff >>
rect 101 183 135 231
rect 101 101 135 149
<< nsubdiff >>
rect 101 516 135 565
rect 101 433 135 482
<< psubdiffcont >>
rect 101 149 135 183
<< nsubdiffcont >>
rect 101 482 135 516
<< poly >>
rect 253 611 283 637
rect 253 337 283 368
rect 213 321 283 337
rect 213 287 223 321
rect 257 287 283 321
rect 213 271 283 287
rect 253 147 283 271
rect 253 29 283 55
<< polycont >>
rect 223 287 257 321
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 384 683
rect 101 516 135 649
rect 101 466 135 482
rect 208 578 242 649
rect 208 510 242 544
rect 208 442 242 476
rect 208 392 242 408
rect 294 574 328 590
rect 294 506 328 540
rect 294 438 328 472
rect 294 337 328 404
rect 223 321 328 337
rect 257 287 328 321
rect 223 271 328 287
rect 101 183 135 199
rect 101 17 135 149
rect 208 118 242 134
rect 208 17 242 84
rect 294 128 328 134
rect 294 118 353 128
rect 328 94 353 118
rect 294 68 328 84
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
<< metal1 >>
rect 0 683 384 725
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 384 683
rect 0 607 384 649
rect 0 17 384 59
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
rect 0 -59 384 -17
<< labels >>
rlabel locali 294 94 353 128 0 LO
port 1 nsew signal output
rlabel metal1 0 607 384 725 0 VPWR
port 2 nsew power bidirectional
rlabel metal1 0 -59 384 59 0 VGND
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 666
string LEFclass CORE TIELOW
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 76 408 160 590 0 256 384 332 0 76 76 256 160 76 384 256 0 0 384 76
string MASKHINTS_PSDM 0 590 384 666 0 408 76 590 160 408 384 590 0 332 384 408 76 76 160 256
<< end >>
