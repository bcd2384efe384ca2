magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 672 666
<< nmos >>
rect 259 55 289 160
rect 449 55 479 147
rect 535 55 565 147
<< pmos >>
rect 259 371 289 611
rect 449 441 479 611
rect 535 441 565 611
<< ndiff >>
rect 206 124 259 160
rect 206 90 214 124
rect 248 90 259 124
rect 206 55 259 90
rect 289 124 342 160
rect 289 90 300 124
rect 334 90 342 124
rect 289 55 342 90
rect 396 118 449 147
rect 396 84 404 118
rect 438 84 449 118
rect 396 55 449 84
rect 479 118 535 147
rect 479 84 490 118
rect 524 84 535 118
rect 479 55 535 84
rect 565 118 618 147
rect 565 84 576 118
rect 610 84 618 118
rect 565 55 618 84
<< pdiff >>
rect 206 584 259 611
rect 206 550 214 584
rect 248 550 259 584
rect 206 516 259 550
rect 206 482 214 516
rect 248 482 259 516
rect 206 448 259 482
rect 206 414 214 448
rect 248 414 259 448
rect 206 371 259 414
rect 289 576 342 611
rect 289 542 300 576
rect 334 542 342 576
rect 289 508 342 542
rect 289 474 300 508
rect 334 474 342 508
rect 289 440 342 474
rect 396 577 449 611
rect 396 543 404 577
rect 438 543 449 577
rect 396 509 449 543
rect 396 475 404 509
rect 438 475 449 509
rect 396 441 449 475
rect 479 577 535 611
rect 479 543 490 577
rect 524 543 535 577
rect 479 509 535 543
rect 479 475 490 509
rect 524 475 535 509
rect 479 441 535 475
rect 565 577 618 611
rect 565 543 576 577
rect 610 543 618 577
rect 565 509 618 543
rect 565 475 576 509
rect 610 475 618 509
rect 565 441 618 475
rect 289 406 300 440
rect 334 406 342 440
rect 289 371 342 406
<< ndiffc >>
rect 214 90 248 124
rect 300 90 334 124
rect 404 84 438 118
rect 490 84 524 118
rect 576 84 610 118
<< pdiffc >>
rect 214 550 248 584
rect 214 482 248 516
rect 214 414 248 448
rect 300 542 334 576
rect 300 474 334 508
rect 404 543 438 577
rect 404 475 438 509
rect 490 543 524 577
rect 490 475 524 509
rect 576 543 610 577
rect 576 475 610 509
rect 300 406 334 440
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
rect 259 611 289 637
rect 449 611 479 637
rect 535 611 565 637
rect 259 337 289 371
rect 449 337 479 441
rect 219 321 289 337
rect 219 287 229 321
rect 263 287 289 321
rect 219 271 289 287
rect 409 321 479 337
rect 409 287 419 321
rect 453 319 479 321
rect 535 319 565 441
rect 453 289 565 319
rect 453 287 479 289
rect 409 271 479 287
rect 259 160 289 271
rect 449 147 479 271
rect 535 147 565 289
rect 259 29 289 55
rect 449 29 479 55
rect 535 29 565 55
<< polycont >>
rect 229 287 263 321
rect 419 287 453 321
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 672 683
rect 101 516 135 649
rect 101 466 135 482
rect 214 584 248 649
rect 214 516 248 550
rect 214 448 248 482
rect 214 398 248 414
rect 300 576 334 592
rect 300 508 334 542
rect 300 440 334 474
rect 404 577 438 649
rect 404 509 438 543
rect 404 459 438 475
rect 490 577 524 593
rect 490 509 524 543
rect 300 350 334 406
rect 490 350 524 475
rect 576 577 610 649
rect 576 509 610 543
rect 576 459 610 475
rect 223 321 263 350
rect 223 287 229 321
rect 223 271 263 287
rect 300 321 453 350
rect 300 287 419 321
rect 300 271 453 287
rect 490 271 545 350
rect 101 183 135 199
rect 101 17 135 149
rect 214 124 248 140
rect 214 17 248 90
rect 300 124 334 271
rect 300 74 334 90
rect 404 118 438 134
rect 404 17 438 84
rect 490 118 524 271
rect 490 68 524 84
rect 576 118 610 134
rect 576 17 610 84
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
<< metal1 >>
rect 0 683 672 725
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 672 683
rect 0 607 672 649
rect 0 17 672 59
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
rect 0 -59 672 -17
<< labels >>
rlabel locali 223 271 263 350 0 A
port 1 nsew signal input
rlabel locali 490 271 545 350 0 Y
port 2 nsew signal output
rlabel metal1 0 607 672 725 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -59 672 59 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 666
string LEFclass CORE
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 76 408 160 590 0 256 672 332 0 76 76 256 160 76 672 256 0 0 672 76
string MASKHINTS_PSDM 0 590 672 666 0 408 76 590 160 408 672 590 0 332 672 408 76 76 160 256
<< end >>
