magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 480 666
<< nmos >>
rect 258 55 288 147
rect 344 55 374 147
<< pmos >>
rect 258 368 288 611
rect 344 368 374 611
<< ndiff >>
rect 205 118 258 147
rect 205 84 213 118
rect 247 84 258 118
rect 205 55 258 84
rect 288 118 344 147
rect 288 84 299 118
rect 333 84 344 118
rect 288 55 344 84
rect 374 118 427 147
rect 374 84 385 118
rect 419 84 427 118
rect 374 55 427 84
<< pdiff >>
rect 205 584 258 611
rect 205 550 213 584
rect 247 550 258 584
rect 205 516 258 550
rect 205 482 213 516
rect 247 482 258 516
rect 205 448 258 482
rect 205 414 213 448
rect 247 414 258 448
rect 205 368 258 414
rect 288 574 344 611
rect 288 540 299 574
rect 333 540 344 574
rect 288 506 344 540
rect 288 472 299 506
rect 333 472 344 506
rect 288 438 344 472
rect 288 404 299 438
rect 333 404 344 438
rect 288 368 344 404
rect 374 584 427 611
rect 374 550 385 584
rect 419 550 427 584
rect 374 516 427 550
rect 374 482 385 516
rect 419 482 427 516
rect 374 448 427 482
rect 374 414 385 448
rect 419 414 427 448
rect 374 368 427 414
<< ndiffc >>
rect 213 84 247 118
rect 299 84 333 118
rect 385 84 419 118
<< pdiffc >>
rect 213 550 247 584
rect 213 482 247 516
rect 213 414 247 448
rect 299 540 333 574
rect 299 472 333 506
rect 299 404 333 438
rect 385 550 419 584
rect 385 482 419 516
rect 385 414 419 448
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
rect 258 611 288 637
rect 344 611 374 637
rect 258 337 288 368
rect 218 321 288 337
rect 218 287 228 321
rect 262 319 288 321
rect 344 319 374 368
rect 262 289 374 319
rect 262 287 288 289
rect 218 271 288 287
rect 258 147 288 271
rect 344 147 374 289
rect 258 29 288 55
rect 344 29 374 55
<< polycont >>
rect 228 287 262 321
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 480 683
rect 101 516 135 649
rect 101 466 135 482
rect 213 584 247 649
rect 213 516 247 550
rect 213 448 247 482
rect 213 398 247 414
rect 299 574 333 590
rect 299 506 333 540
rect 299 438 333 472
rect 299 350 333 404
rect 385 584 419 649
rect 385 516 419 550
rect 385 448 419 482
rect 385 398 419 414
rect 223 321 262 350
rect 223 287 228 321
rect 223 271 262 287
rect 299 271 353 350
rect 101 183 135 199
rect 101 17 135 149
rect 213 118 247 134
rect 213 17 247 84
rect 299 118 333 271
rect 299 68 333 84
rect 385 118 419 134
rect 385 17 419 84
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
<< metal1 >>
rect 0 683 480 725
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 480 683
rect 0 607 480 649
rect 0 17 480 59
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 -59 480 -17
<< labels >>
rlabel locali 223 271 262 350 0 A
port 1 nsew signal input
rlabel locali 299 271 353 350 0 Y
port 2 nsew signal output
rlabel metal1 0 607 480 725 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -59 480 59 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 666
string LEFclass CORE
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 76 408 160 590 0 256 480 332 0 76 76 256 160 76 480 256 0 0 480 76
string MASKHINTS_PSDM 0 590 480 666 0 408 76 590 160 408 480 590 0 332 480 408 76 76 160 256
<< end >>
