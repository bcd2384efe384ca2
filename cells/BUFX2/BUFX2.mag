magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 244 576 666
<< nmos >>
rect 179 47 209 168
rect 369 47 399 168
rect 455 47 485 168
<< pmos >>
rect 179 339 209 619
rect 369 403 399 619
rect 455 403 485 619
<< ndiff >>
rect 126 116 179 168
rect 126 82 134 116
rect 168 82 179 116
rect 126 47 179 82
rect 209 124 262 168
rect 209 90 220 124
rect 254 90 262 124
rect 209 47 262 90
rect 316 116 369 168
rect 316 82 324 116
rect 358 82 369 116
rect 316 47 369 82
rect 399 124 455 168
rect 399 90 410 124
rect 444 90 455 124
rect 399 47 455 90
rect 485 116 538 168
rect 485 82 496 116
rect 530 82 538 116
rect 485 47 538 82
<< pdiff >>
rect 126 598 179 619
rect 126 564 134 598
rect 168 564 179 598
rect 126 530 179 564
rect 126 496 134 530
rect 168 496 179 530
rect 126 462 179 496
rect 126 428 134 462
rect 168 428 179 462
rect 126 394 179 428
rect 126 360 134 394
rect 168 360 179 394
rect 126 339 179 360
rect 209 598 262 619
rect 209 564 220 598
rect 254 564 262 598
rect 209 530 262 564
rect 209 496 220 530
rect 254 496 262 530
rect 209 462 262 496
rect 209 428 220 462
rect 254 428 262 462
rect 209 394 262 428
rect 316 596 369 619
rect 316 562 324 596
rect 358 562 369 596
rect 316 528 369 562
rect 316 494 324 528
rect 358 494 369 528
rect 316 460 369 494
rect 316 426 324 460
rect 358 426 369 460
rect 316 403 369 426
rect 399 596 455 619
rect 399 562 410 596
rect 444 562 455 596
rect 399 528 455 562
rect 399 494 410 528
rect 444 494 455 528
rect 399 460 455 494
rect 399 426 410 460
rect 444 426 455 460
rect 399 403 455 426
rect 485 596 538 619
rect 485 562 496 596
rect 530 562 538 596
rect 485 528 538 562
rect 485 494 496 528
rect 530 494 538 528
rect 485 460 538 494
rect 485 426 496 460
rect 530 426 538 460
rect 485 403 538 426
rect 209 360 220 394
rect 254 360 262 394
rect 209 339 262 360
<< ndiffc >>
rect 134 82 168 116
rect 220 90 254 124
rect 324 82 358 116
rect 410 90 444 124
rect 496 82 530 116
<< pdiffc >>
rect 134 564 168 598
rect 134 496 168 530
rect 134 428 168 462
rect 134 360 168 394
rect 220 564 254 598
rect 220 496 254 530
rect 220 428 254 462
rect 324 562 358 596
rect 324 494 358 528
rect 324 426 358 460
rect 410 562 444 596
rect 410 494 444 528
rect 410 426 444 460
rect 496 562 530 596
rect 496 494 530 528
rect 496 426 530 460
rect 220 360 254 394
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
rect 179 619 209 645
rect 369 619 399 645
rect 455 619 485 645
rect 179 256 209 339
rect 369 256 399 403
rect 139 240 209 256
rect 139 206 149 240
rect 183 206 209 240
rect 139 190 209 206
rect 329 240 399 256
rect 329 206 339 240
rect 373 238 399 240
rect 455 238 485 403
rect 373 208 485 238
rect 373 206 399 208
rect 329 190 399 206
rect 179 168 209 190
rect 369 168 399 190
rect 455 168 485 208
rect 179 21 209 47
rect 369 21 399 47
rect 455 21 485 47
<< polycont >>
rect 149 206 183 240
rect 339 206 373 240
<< locali >>
rect 36 647 70 649
rect 36 515 70 613
rect 36 447 70 481
rect 36 397 70 413
rect 134 647 168 649
rect 324 647 358 649
rect 134 598 168 613
rect 134 530 168 564
rect 134 462 168 496
rect 134 394 168 428
rect 134 344 168 360
rect 220 598 254 614
rect 220 530 254 564
rect 220 462 254 496
rect 220 394 254 428
rect 324 596 358 613
rect 496 647 530 649
rect 324 528 358 562
rect 324 460 358 494
rect 324 410 358 426
rect 410 596 444 612
rect 410 528 444 562
rect 410 460 444 494
rect 220 276 254 360
rect 410 276 444 426
rect 496 596 530 613
rect 496 528 530 562
rect 496 460 530 494
rect 496 410 530 426
rect 127 240 183 276
rect 127 206 149 240
rect 127 190 183 206
rect 220 240 373 276
rect 220 206 339 240
rect 220 190 373 206
rect 410 190 545 276
rect 27 160 61 176
rect 27 53 61 126
rect 27 17 61 19
rect 134 116 168 132
rect 134 53 168 82
rect 220 124 254 190
rect 220 74 254 90
rect 324 116 358 132
rect 134 17 168 19
rect 324 53 358 82
rect 410 124 444 190
rect 410 74 444 90
rect 496 116 530 132
rect 324 17 358 19
rect 496 53 530 82
rect 496 17 530 19
<< viali >>
rect 36 613 70 647
rect 134 613 168 647
rect 324 613 358 647
rect 496 613 530 647
rect 27 19 61 53
rect 134 19 168 53
rect 324 19 358 53
rect 496 19 530 53
<< metal1 >>
rect 0 647 576 725
rect 0 613 36 647
rect 70 613 134 647
rect 168 613 324 647
rect 358 613 496 647
rect 530 613 576 647
rect 0 607 576 613
rect 0 53 576 59
rect 0 19 27 53
rect 61 19 134 53
rect 168 19 324 53
rect 358 19 496 53
rect 530 19 576 53
rect 0 -59 576 19
<< labels >>
rlabel locali 127 190 183 276 0 A
port 1 nsew signal input
rlabel locali 410 190 545 276 0 Y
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
