magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 244 384 666
<< nmos >>
rect 178 47 208 168
rect 264 47 294 168
<< pmos >>
rect 178 287 208 619
rect 264 287 294 619
<< ndiff >>
rect 125 116 178 168
rect 125 82 133 116
rect 167 82 178 116
rect 125 47 178 82
rect 208 124 264 168
rect 208 90 219 124
rect 253 90 264 124
rect 208 47 264 90
rect 294 116 347 168
rect 294 82 305 116
rect 339 82 347 116
rect 294 47 347 82
<< pdiff >>
rect 125 585 178 619
rect 125 551 133 585
rect 167 551 178 585
rect 125 517 178 551
rect 125 483 133 517
rect 167 483 178 517
rect 125 449 178 483
rect 125 415 133 449
rect 167 415 178 449
rect 125 381 178 415
rect 125 347 133 381
rect 167 347 178 381
rect 125 287 178 347
rect 208 606 264 619
rect 208 572 219 606
rect 253 572 264 606
rect 208 538 264 572
rect 208 504 219 538
rect 253 504 264 538
rect 208 470 264 504
rect 208 436 219 470
rect 253 436 264 470
rect 208 402 264 436
rect 208 368 219 402
rect 253 368 264 402
rect 208 334 264 368
rect 208 300 219 334
rect 253 300 264 334
rect 208 287 264 300
rect 294 585 347 619
rect 294 551 305 585
rect 339 551 347 585
rect 294 517 347 551
rect 294 483 305 517
rect 339 483 347 517
rect 294 449 347 483
rect 294 415 305 449
rect 339 415 347 449
rect 294 381 347 415
rect 294 347 305 381
rect 339 347 347 381
rect 294 287 347 347
<< ndiffc >>
rect 133 82 167 116
rect 219 90 253 124
rect 305 82 339 116
<< pdiffc >>
rect 133 551 167 585
rect 133 483 167 517
rect 133 415 167 449
rect 133 347 167 381
rect 219 572 253 606
rect 219 504 253 538
rect 219 436 253 470
rect 219 368 253 402
rect 219 300 253 334
rect 305 551 339 585
rect 305 483 339 517
rect 305 415 339 449
rect 305 347 339 381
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
rect 178 619 208 645
rect 264 619 294 645
rect 178 256 208 287
rect 138 240 208 256
rect 138 206 148 240
rect 182 238 208 240
rect 264 238 294 287
rect 182 208 294 238
rect 182 206 208 208
rect 138 190 208 206
rect 178 168 208 190
rect 264 168 294 208
rect 178 21 208 47
rect 264 21 294 47
<< polycont >>
rect 148 206 182 240
<< locali >>
rect 36 647 70 649
rect 36 515 70 613
rect 36 447 70 481
rect 36 397 70 413
rect 133 647 167 649
rect 305 647 339 649
rect 133 585 167 613
rect 133 517 167 551
rect 133 449 167 483
rect 133 381 167 415
rect 133 331 167 347
rect 219 606 253 622
rect 219 538 253 572
rect 219 470 253 504
rect 219 402 253 436
rect 219 334 253 368
rect 305 585 339 613
rect 305 517 339 551
rect 305 449 339 483
rect 305 381 339 415
rect 305 331 339 347
rect 219 276 253 300
rect 127 240 182 276
rect 127 206 148 240
rect 127 190 182 206
rect 219 190 353 276
rect 27 160 61 176
rect 27 53 61 126
rect 27 17 61 19
rect 133 116 167 132
rect 133 53 167 82
rect 219 124 253 190
rect 219 74 253 90
rect 305 116 339 132
rect 133 17 167 19
rect 305 53 339 82
rect 305 17 339 19
<< viali >>
rect 36 613 70 647
rect 133 613 167 647
rect 305 613 339 647
rect 27 19 61 53
rect 133 19 167 53
rect 305 19 339 53
<< metal1 >>
rect 0 647 384 725
rect 0 613 36 647
rect 70 613 133 647
rect 167 613 305 647
rect 339 613 384 647
rect 0 607 384 613
rect 0 53 384 59
rect 0 19 27 53
rect 61 19 133 53
rect 167 19 305 53
rect 339 19 384 53
rect 0 -59 384 19
<< labels >>
rlabel locali 127 190 182 276 0 A
port 1 nsew signal input
rlabel locali 219 190 353 276 0 Y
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
