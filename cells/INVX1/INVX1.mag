magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 244 384 666
<< nmos >>
rect 221 47 251 168
<< pmos >>
rect 221 287 251 619
<< ndiff >>
rect 168 116 221 168
rect 168 82 176 116
rect 210 82 221 116
rect 168 47 221 82
rect 251 124 304 168
rect 251 90 262 124
rect 296 90 304 124
rect 251 47 304 90
<< pdiff >>
rect 168 585 221 619
rect 168 551 176 585
rect 210 551 221 585
rect 168 517 221 551
rect 168 483 176 517
rect 210 483 221 517
rect 168 449 221 483
rect 168 415 176 449
rect 210 415 221 449
rect 168 381 221 415
rect 168 347 176 381
rect 210 347 221 381
rect 168 287 221 347
rect 251 606 304 619
rect 251 572 262 606
rect 296 572 304 606
rect 251 538 304 572
rect 251 504 262 538
rect 296 504 304 538
rect 251 470 304 504
rect 251 436 262 470
rect 296 436 304 470
rect 251 402 304 436
rect 251 368 262 402
rect 296 368 304 402
rect 251 334 304 368
rect 251 300 262 334
rect 296 300 304 334
rect 251 287 304 300
<< ndiffc >>
rect 176 82 210 116
rect 262 90 296 124
<< pdiffc >>
rect 176 551 210 585
rect 176 483 210 517
rect 176 415 210 449
rect 176 347 210 381
rect 262 572 296 606
rect 262 504 296 538
rect 262 436 296 470
rect 262 368 296 402
rect 262 300 296 334
<< psubdiff >>
rect 27 160 61 185
rect 27 101 61 126
<< nsubdiff >>
rect 36 515 70 565
rect 36 447 70 481
rect 36 363 70 413
<< psubdiffcont >>
rect 27 126 61 160
<< nsubdiffcont >>
rect 36 481 70 515
rect 36 413 70 447
<< poly >>
rect 221 619 251 645
rect 221 256 251 287
rect 181 240 251 256
rect 181 206 191 240
rect 225 206 251 240
rect 181 190 251 206
rect 221 168 251 190
rect 221 21 251 47
<< polycont >>
rect 191 206 225 240
<< locali >>
rect 36 647 70 649
rect 36 515 70 613
rect 36 447 70 481
rect 36 397 70 413
rect 176 647 210 649
rect 176 585 210 613
rect 176 517 210 551
rect 176 449 210 483
rect 176 381 210 415
rect 176 331 210 347
rect 262 606 296 622
rect 262 538 296 572
rect 262 470 296 504
rect 262 402 296 436
rect 262 334 296 368
rect 262 276 296 300
rect 127 240 225 276
rect 127 206 191 240
rect 127 190 225 206
rect 262 190 353 276
rect 27 160 61 176
rect 27 53 61 126
rect 27 17 61 19
rect 176 116 210 132
rect 176 53 210 82
rect 262 124 296 190
rect 262 74 296 90
rect 176 17 210 19
<< viali >>
rect 36 613 70 647
rect 176 613 210 647
rect 27 19 61 53
rect 176 19 210 53
<< metal1 >>
rect 0 647 384 725
rect 0 613 36 647
rect 70 613 176 647
rect 210 613 384 647
rect 0 607 384 613
rect 0 53 384 59
rect 0 19 27 53
rect 61 19 176 53
rect 210 19 384 53
rect 0 -59 384 19
<< labels >>
rlabel locali 127 190 225 276 0 A
port 1 nsew signal input
rlabel locali 262 190 353 276 0 Y
port 2 nsew signal output
rlabel metal1 0 607 384 725 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -59 384 59 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 666
string LEFclass CORE
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 338 95 590 95 76 384 262 0 0 384 76
string MASKHINTS_PSDM 0 590 384 666 95 338 384 590 0 262 384 338 0 76 95 262
<< end >>
