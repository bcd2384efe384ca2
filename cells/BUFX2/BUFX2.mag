magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 672 666
<< nmos >>
rect 255 55 285 176
rect 453 55 483 176
rect 539 55 569 176
<< pmos >>
rect 255 471 285 611
rect 341 471 371 611
rect 453 395 483 611
rect 539 395 569 611
<< ndiff >>
rect 202 132 255 176
rect 202 98 210 132
rect 244 98 255 132
rect 202 55 255 98
rect 285 132 338 176
rect 285 98 296 132
rect 330 98 338 132
rect 285 55 338 98
rect 400 132 453 176
rect 400 98 408 132
rect 442 98 453 132
rect 400 55 453 98
rect 483 132 539 176
rect 483 98 494 132
rect 528 98 539 132
rect 483 55 539 98
rect 569 132 622 176
rect 569 98 580 132
rect 614 98 622 132
rect 569 55 622 98
<< pdiff >>
rect 202 592 255 611
rect 202 558 210 592
rect 244 558 255 592
rect 202 524 255 558
rect 202 490 210 524
rect 244 490 255 524
rect 202 471 255 490
rect 285 592 341 611
rect 285 558 296 592
rect 330 558 341 592
rect 285 524 341 558
rect 285 490 296 524
rect 330 490 341 524
rect 285 471 341 490
rect 371 592 453 611
rect 371 558 395 592
rect 429 558 453 592
rect 371 524 453 558
rect 371 490 395 524
rect 429 490 453 524
rect 371 471 453 490
rect 400 395 453 471
rect 483 588 539 611
rect 483 554 494 588
rect 528 554 539 588
rect 483 520 539 554
rect 483 486 494 520
rect 528 486 539 520
rect 483 452 539 486
rect 483 418 494 452
rect 528 418 539 452
rect 483 395 539 418
rect 569 588 622 611
rect 569 554 580 588
rect 614 554 622 588
rect 569 520 622 554
rect 569 486 580 520
rect 614 486 622 520
rect 569 452 622 486
rect 569 418 580 452
rect 614 418 622 452
rect 569 395 622 418
<< ndiffc >>
rect 210 98 244 132
rect 296 98 330 132
rect 408 98 442 132
rect 494 98 528 132
rect 580 98 614 132
<< pdiffc >>
rect 210 558 244 592
rect 210 490 244 524
rect 296 558 330 592
rect 296 490 330 524
rect 395 558 429 592
rect 395 490 429 524
rect 494 554 528 588
rect 494 486 528 520
rect 494 418 528 452
rect 580 554 614 588
rect 580 486 614 520
rect 580 418 614 452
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
rect 255 611 285 637
rect 341 611 371 637
rect 453 611 483 637
rect 539 611 569 637
rect 255 337 285 471
rect 215 321 285 337
rect 215 287 225 321
rect 259 319 285 321
rect 341 319 371 471
rect 453 337 483 395
rect 259 289 371 319
rect 413 321 483 337
rect 259 287 285 289
rect 215 271 285 287
rect 413 287 423 321
rect 457 319 483 321
rect 539 319 569 395
rect 457 289 569 319
rect 457 287 483 289
rect 413 271 483 287
rect 255 176 285 271
rect 453 176 483 271
rect 539 176 569 289
rect 255 29 285 55
rect 453 29 483 55
rect 539 29 569 55
<< polycont >>
rect 225 287 259 321
rect 423 287 457 321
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
rect 210 592 244 649
rect 210 524 244 558
rect 210 474 244 490
rect 296 592 330 608
rect 296 524 330 558
rect 296 350 330 490
rect 395 592 429 649
rect 395 524 429 558
rect 395 474 429 490
rect 494 588 528 604
rect 494 520 528 554
rect 494 452 528 486
rect 494 350 528 418
rect 580 588 614 649
rect 580 520 614 554
rect 580 452 614 486
rect 580 402 614 418
rect 223 321 259 350
rect 223 287 225 321
rect 223 271 259 287
rect 296 321 457 350
rect 296 287 423 321
rect 296 271 457 287
rect 494 271 545 350
rect 101 183 135 199
rect 101 17 135 149
rect 210 132 244 148
rect 210 17 244 98
rect 296 132 330 271
rect 296 82 330 98
rect 408 132 442 148
rect 408 17 442 98
rect 494 132 528 271
rect 494 82 528 98
rect 580 132 614 148
rect 580 17 614 98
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
rlabel locali 223 271 259 350 0 A
port 1 nsew signal input
rlabel locali 494 271 545 350 0 Y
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
