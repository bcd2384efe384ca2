magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 672 666
<< nmos >>
rect 268 55 298 147
rect 354 55 384 147
rect 440 55 470 147
rect 526 55 556 147
<< pmos >>
rect 268 368 298 611
rect 354 368 384 611
rect 440 368 470 611
rect 526 368 556 611
<< ndiff >>
rect 215 118 268 147
rect 215 84 223 118
rect 257 84 268 118
rect 215 55 268 84
rect 298 118 354 147
rect 298 84 309 118
rect 343 84 354 118
rect 298 55 354 84
rect 384 118 440 147
rect 384 84 395 118
rect 429 84 440 118
rect 384 55 440 84
rect 470 118 526 147
rect 470 84 481 118
rect 515 84 526 118
rect 470 55 526 84
rect 556 118 609 147
rect 556 84 567 118
rect 601 84 609 118
rect 556 55 609 84
<< pdiff >>
rect 215 584 268 611
rect 215 550 223 584
rect 257 550 268 584
rect 215 516 268 550
rect 215 482 223 516
rect 257 482 268 516
rect 215 448 268 482
rect 215 414 223 448
rect 257 414 268 448
rect 215 368 268 414
rect 298 574 354 611
rect 298 540 309 574
rect 343 540 354 574
rect 298 506 354 540
rect 298 472 309 506
rect 343 472 354 506
rect 298 438 354 472
rect 298 404 309 438
rect 343 404 354 438
rect 298 368 354 404
rect 384 584 440 611
rect 384 550 395 584
rect 429 550 440 584
rect 384 516 440 550
rect 384 482 395 516
rect 429 482 440 516
rect 384 448 440 482
rect 384 414 395 448
rect 429 414 440 448
rect 384 368 440 414
rect 470 574 526 611
rect 470 540 481 574
rect 515 540 526 574
rect 470 506 526 540
rect 470 472 481 506
rect 515 472 526 506
rect 470 438 526 472
rect 470 404 481 438
rect 515 404 526 438
rect 470 368 526 404
rect 556 584 609 611
rect 556 550 567 584
rect 601 550 609 584
rect 556 516 609 550
rect 556 482 567 516
rect 601 482 609 516
rect 556 448 609 482
rect 556 414 567 448
rect 601 414 609 448
rect 556 368 609 414
<< ndiffc >>
rect 223 84 257 118
rect 309 84 343 118
rect 395 84 429 118
rect 481 84 515 118
rect 567 84 601 118
<< pdiffc >>
rect 223 550 257 584
rect 223 482 257 516
rect 223 414 257 448
rect 309 540 343 574
rect 309 472 343 506
rect 309 404 343 438
rect 395 550 429 584
rect 395 482 429 516
rect 395 414 429 448
rect 481 540 515 574
rect 481 472 515 506
rect 481 404 515 438
rect 567 550 601 584
rect 567 482 601 516
rect 567 414 601 448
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
rect 268 611 298 637
rect 354 611 384 637
rect 440 611 470 637
rect 526 611 556 637
rect 268 337 298 368
rect 228 321 298 337
rect 228 287 238 321
rect 272 319 298 321
rect 354 319 384 368
rect 440 319 470 368
rect 526 319 556 368
rect 272 289 556 319
rect 272 287 298 289
rect 228 271 298 287
rect 268 147 298 271
rect 354 147 384 289
rect 440 147 470 289
rect 526 147 556 289
rect 268 29 298 55
rect 354 29 384 55
rect 440 29 470 55
rect 526 29 556 55
<< polycont >>
rect 238 287 272 321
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
rect 223 584 257 649
rect 223 516 257 550
rect 223 448 257 482
rect 223 398 257 414
rect 309 574 343 590
rect 309 506 343 540
rect 309 438 343 472
rect 309 350 343 404
rect 395 584 429 649
rect 395 516 429 550
rect 395 448 429 482
rect 395 398 429 414
rect 481 574 515 590
rect 481 506 515 540
rect 481 438 515 472
rect 481 350 515 404
rect 567 584 601 649
rect 567 516 601 550
rect 567 448 601 482
rect 567 398 601 414
rect 223 321 272 350
rect 223 287 238 321
rect 223 271 272 287
rect 309 271 515 350
rect 101 183 135 199
rect 101 17 135 149
rect 223 118 257 134
rect 223 17 257 84
rect 309 118 343 271
rect 309 68 343 84
rect 395 118 429 134
rect 395 17 429 84
rect 481 118 515 271
rect 481 68 515 84
rect 567 118 601 134
rect 567 17 601 84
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
rlabel locali 223 271 272 350 0 A
port 1 nsew signal input
rlabel locali 309 271 515 350 0 Y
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
