magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 244 576 666
<< nmos >>
rect 188 47 218 168
rect 274 47 304 168
rect 360 47 390 168
rect 446 47 476 168
<< pmos >>
rect 188 287 218 619
rect 274 287 304 619
rect 360 287 390 619
rect 446 287 476 619
<< ndiff >>
rect 135 116 188 168
rect 135 82 143 116
rect 177 82 188 116
rect 135 47 188 82
rect 218 124 274 168
rect 218 90 229 124
rect 263 90 274 124
rect 218 47 274 90
rect 304 116 360 168
rect 304 82 315 116
rect 349 82 360 116
rect 304 47 360 82
rect 390 124 446 168
rect 390 90 401 124
rect 435 90 446 124
rect 390 47 446 90
rect 476 116 529 168
rect 476 82 487 116
rect 521 82 529 116
rect 476 47 529 82
<< pdiff >>
rect 135 585 188 619
rect 135 551 143 585
rect 177 551 188 585
rect 135 517 188 551
rect 135 483 143 517
rect 177 483 188 517
rect 135 449 188 483
rect 135 415 143 449
rect 177 415 188 449
rect 135 381 188 415
rect 135 347 143 381
rect 177 347 188 381
rect 135 287 188 347
rect 218 606 274 619
rect 218 572 229 606
rect 263 572 274 606
rect 218 538 274 572
rect 218 504 229 538
rect 263 504 274 538
rect 218 470 274 504
rect 218 436 229 470
rect 263 436 274 470
rect 218 402 274 436
rect 218 368 229 402
rect 263 368 274 402
rect 218 334 274 368
rect 218 300 229 334
rect 263 300 274 334
rect 218 287 274 300
rect 304 585 360 619
rect 304 551 315 585
rect 349 551 360 585
rect 304 517 360 551
rect 304 483 315 517
rect 349 483 360 517
rect 304 449 360 483
rect 304 415 315 449
rect 349 415 360 449
rect 304 381 360 415
rect 304 347 315 381
rect 349 347 360 381
rect 304 287 360 347
rect 390 606 446 619
rect 390 572 401 606
rect 435 572 446 606
rect 390 538 446 572
rect 390 504 401 538
rect 435 504 446 538
rect 390 470 446 504
rect 390 436 401 470
rect 435 436 446 470
rect 390 402 446 436
rect 390 368 401 402
rect 435 368 446 402
rect 390 334 446 368
rect 390 300 401 334
rect 435 300 446 334
rect 390 287 446 300
rect 476 585 529 619
rect 476 551 487 585
rect 521 551 529 585
rect 476 517 529 551
rect 476 483 487 517
rect 521 483 529 517
rect 476 449 529 483
rect 476 415 487 449
rect 521 415 529 449
rect 476 381 529 415
rect 476 347 487 381
rect 521 347 529 381
rect 476 287 529 347
<< ndiffc >>
rect 143 82 177 116
rect 229 90 263 124
rect 315 82 349 116
rect 401 90 435 124
rect 487 82 521 116
<< pdiffc >>
rect 143 551 177 585
rect 143 483 177 517
rect 143 415 177 449
rect 143 347 177 381
rect 229 572 263 606
rect 229 504 263 538
rect 229 436 263 470
rect 229 368 263 402
rect 229 300 263 334
rect 315 551 349 585
rect 315 483 349 517
rect 315 415 349 449
rect 315 347 349 381
rect 401 572 435 606
rect 401 504 435 538
rect 401 436 435 470
rect 401 368 435 402
rect 401 300 435 334
rect 487 551 521 585
rect 487 483 521 517
rect 487 415 521 449
rect 487 347 521 381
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
rect 188 619 218 645
rect 274 619 304 645
rect 360 619 390 645
rect 446 619 476 645
rect 188 256 218 287
rect 148 240 218 256
rect 148 206 158 240
rect 192 238 218 240
rect 274 238 304 287
rect 360 238 390 287
rect 446 238 476 287
rect 192 208 476 238
rect 192 206 218 208
rect 148 190 218 206
rect 188 168 218 190
rect 274 168 304 208
rect 360 168 390 208
rect 446 168 476 208
rect 188 21 218 47
rect 274 21 304 47
rect 360 21 390 47
rect 446 21 476 47
<< polycont >>
rect 158 206 192 240
<< locali >>
rect 36 647 70 649
rect 36 515 70 613
rect 36 447 70 481
rect 36 397 70 413
rect 143 647 177 649
rect 315 647 349 649
rect 143 585 177 613
rect 143 517 177 551
rect 143 449 177 483
rect 143 381 177 415
rect 143 331 177 347
rect 229 606 263 622
rect 229 538 263 572
rect 229 470 263 504
rect 229 402 263 436
rect 229 334 263 368
rect 487 647 521 649
rect 315 585 349 613
rect 315 517 349 551
rect 315 449 349 483
rect 315 381 349 415
rect 315 331 349 347
rect 401 606 435 622
rect 401 538 435 572
rect 401 470 435 504
rect 401 402 435 436
rect 401 334 435 368
rect 229 276 263 300
rect 487 585 521 613
rect 487 517 521 551
rect 487 449 521 483
rect 487 381 521 415
rect 487 331 521 347
rect 401 276 435 300
rect 127 240 192 276
rect 127 206 158 240
rect 127 190 192 206
rect 229 190 435 276
rect 27 160 61 176
rect 27 53 61 126
rect 27 17 61 19
rect 143 116 177 132
rect 143 53 177 82
rect 229 124 263 190
rect 229 74 263 90
rect 315 116 349 132
rect 143 17 177 19
rect 315 53 349 82
rect 401 124 435 190
rect 401 74 435 90
rect 487 116 521 132
rect 315 17 349 19
rect 487 53 521 82
rect 487 17 521 19
<< viali >>
rect 36 613 70 647
rect 143 613 177 647
rect 315 613 349 647
rect 487 613 521 647
rect 27 19 61 53
rect 143 19 177 53
rect 315 19 349 53
rect 487 19 521 53
<< metal1 >>
rect 0 647 576 725
rect 0 613 36 647
rect 70 613 143 647
rect 177 613 315 647
rect 349 613 487 647
rect 521 613 576 647
rect 0 607 576 613
rect 0 53 576 59
rect 0 19 27 53
rect 61 19 143 53
rect 177 19 315 53
rect 349 19 487 53
rect 521 19 576 53
rect 0 -59 576 19
<< labels >>
rlabel locali 127 190 192 276 0 A
port 1 nsew signal input
rlabel locali 229 190 435 276 0 Y
port 2 nsew signal output
rlabel metal1 0 607 576 725 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -59 576 59 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 576 666
string LEFclass CORE
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 338 95 590 95 76 576 262 0 0 576 76
string MASKHINTS_PSDM 0 590 576 666 95 338 576 590 0 262 576 338 0 76 95 262
<< end >>
