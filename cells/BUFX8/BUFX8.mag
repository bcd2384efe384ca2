magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 244 1344 666
<< nmos >>
rect 215 47 245 168
rect 301 47 331 168
rect 387 47 417 168
rect 473 47 503 168
rect 585 47 615 168
rect 671 47 701 168
rect 757 47 787 168
rect 843 47 873 168
rect 929 47 959 168
rect 1015 47 1045 168
rect 1101 47 1131 168
rect 1187 47 1217 168
<< pmos >>
rect 215 305 245 619
rect 301 305 331 619
rect 387 305 417 619
rect 585 319 615 619
rect 671 319 701 619
rect 757 319 787 619
rect 843 319 873 619
rect 929 319 959 619
<< ndiff >>
rect 162 116 215 168
rect 162 82 170 116
rect 204 82 215 116
rect 162 47 215 82
rect 245 124 301 168
rect 245 90 256 124
rect 290 90 301 124
rect 245 47 301 90
rect 331 116 387 168
rect 331 82 342 116
rect 376 82 387 116
rect 331 47 387 82
rect 417 124 473 168
rect 417 90 428 124
rect 462 90 473 124
rect 417 47 473 90
rect 503 116 585 168
rect 503 82 527 116
rect 561 82 585 116
rect 503 47 585 82
rect 615 124 671 168
rect 615 90 626 124
rect 660 90 671 124
rect 615 47 671 90
rect 701 116 757 168
rect 701 82 712 116
rect 746 82 757 116
rect 701 47 757 82
rect 787 124 843 168
rect 787 90 798 124
rect 832 90 843 124
rect 787 47 843 90
rect 873 116 929 168
rect 873 82 884 116
rect 918 82 929 116
rect 873 47 929 82
rect 959 124 1015 168
rect 959 90 970 124
rect 1004 90 1015 124
rect 959 47 1015 90
rect 1045 116 1101 168
rect 1045 82 1056 116
rect 1090 82 1101 116
rect 1045 47 1101 82
rect 1131 124 1187 168
rect 1131 90 1142 124
rect 1176 90 1187 124
rect 1131 47 1187 90
rect 1217 116 1270 168
rect 1217 82 1228 116
rect 1262 82 1270 116
rect 1217 47 1270 82
<< pdiff >>
rect 162 585 215 619
rect 162 551 170 585
rect 204 551 215 585
rect 162 517 215 551
rect 162 483 170 517
rect 204 483 215 517
rect 162 449 215 483
rect 162 415 170 449
rect 204 415 215 449
rect 162 381 215 415
rect 162 347 170 381
rect 204 347 215 381
rect 162 305 215 347
rect 245 581 301 619
rect 245 547 256 581
rect 290 547 301 581
rect 245 513 301 547
rect 245 479 256 513
rect 290 479 301 513
rect 245 445 301 479
rect 245 411 256 445
rect 290 411 301 445
rect 245 377 301 411
rect 245 343 256 377
rect 290 343 301 377
rect 245 305 301 343
rect 331 585 387 619
rect 331 551 342 585
rect 376 551 387 585
rect 331 517 387 551
rect 331 483 342 517
rect 376 483 387 517
rect 331 449 387 483
rect 331 415 342 449
rect 376 415 387 449
rect 331 381 387 415
rect 331 347 342 381
rect 376 347 387 381
rect 331 305 387 347
rect 417 581 470 619
rect 417 547 428 581
rect 462 547 470 581
rect 417 513 470 547
rect 417 479 428 513
rect 462 479 470 513
rect 417 445 470 479
rect 417 411 428 445
rect 462 411 470 445
rect 417 377 470 411
rect 417 343 428 377
rect 462 343 470 377
rect 417 305 470 343
rect 532 588 585 619
rect 532 554 540 588
rect 574 554 585 588
rect 532 520 585 554
rect 532 486 540 520
rect 574 486 585 520
rect 532 452 585 486
rect 532 418 540 452
rect 574 418 585 452
rect 532 384 585 418
rect 532 350 540 384
rect 574 350 585 384
rect 532 319 585 350
rect 615 588 671 619
rect 615 554 626 588
rect 660 554 671 588
rect 615 520 671 554
rect 615 486 626 520
rect 660 486 671 520
rect 615 452 671 486
rect 615 418 626 452
rect 660 418 671 452
rect 615 384 671 418
rect 615 350 626 384
rect 660 350 671 384
rect 615 319 671 350
rect 701 588 757 619
rect 701 554 712 588
rect 746 554 757 588
rect 701 520 757 554
rect 701 486 712 520
rect 746 486 757 520
rect 701 452 757 486
rect 701 418 712 452
rect 746 418 757 452
rect 701 384 757 418
rect 701 350 712 384
rect 746 350 757 384
rect 701 319 757 350
rect 787 588 843 619
rect 787 554 798 588
rect 832 554 843 588
rect 787 520 843 554
rect 787 486 798 520
rect 832 486 843 520
rect 787 452 843 486
rect 787 418 798 452
rect 832 418 843 452
rect 787 384 843 418
rect 787 350 798 384
rect 832 350 843 384
rect 787 319 843 350
rect 873 588 929 619
rect 873 554 884 588
rect 918 554 929 588
rect 873 520 929 554
rect 873 486 884 520
rect 918 486 929 520
rect 873 452 929 486
rect 873 418 884 452
rect 918 418 929 452
rect 873 384 929 418
rect 873 350 884 384
rect 918 350 929 384
rect 873 319 929 350
rect 959 588 1012 619
rect 959 554 970 588
rect 1004 554 1012 588
rect 959 520 1012 554
rect 959 486 970 520
rect 1004 486 1012 520
rect 959 452 1012 486
rect 959 418 970 452
rect 1004 418 1012 452
rect 959 384 1012 418
rect 959 350 970 384
rect 1004 350 1012 384
rect 959 319 1012 350
<< ndiffc >>
rect 170 82 204 116
rect 256 90 290 124
rect 342 82 376 116
rect 428 90 462 124
rect 527 82 561 116
rect 626 90 660 124
rect 712 82 746 116
rect 798 90 832 124
rect 884 82 918 116
rect 970 90 1004 124
rect 1056 82 1090 116
rect 1142 90 1176 124
rect 1228 82 1262 116
<< pdiffc >>
rect 170 551 204 585
rect 170 483 204 517
rect 170 415 204 449
rect 170 347 204 381
rect 256 547 290 581
rect 256 479 290 513
rect 256 411 290 445
rect 256 343 290 377
rect 342 551 376 585
rect 342 483 376 517
rect 342 415 376 449
rect 342 347 376 381
rect 428 547 462 581
rect 428 479 462 513
rect 428 411 462 445
rect 428 343 462 377
rect 540 554 574 588
rect 540 486 574 520
rect 540 418 574 452
rect 540 350 574 384
rect 626 554 660 588
rect 626 486 660 520
rect 626 418 660 452
rect 626 350 660 384
rect 712 554 746 588
rect 712 486 746 520
rect 712 418 746 452
rect 712 350 746 384
rect 798 554 832 588
rect 798 486 832 520
rect 798 418 832 452
rect 798 350 832 384
rect 884 554 918 588
rect 884 486 918 520
rect 884 418 918 452
rect 884 350 918 384
rect 970 554 1004 588
rect 970 486 1004 520
rect 970 418 1004 452
rect 970 350 1004 384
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
rect 215 619 245 645
rect 301 619 331 645
rect 387 619 417 645
rect 585 619 615 645
rect 671 619 701 645
rect 757 619 787 645
rect 843 619 873 645
rect 929 619 959 645
rect 215 256 245 305
rect 175 240 245 256
rect 175 206 185 240
rect 219 238 245 240
rect 301 238 331 305
rect 387 238 417 305
rect 585 256 615 319
rect 545 240 615 256
rect 219 208 503 238
rect 219 206 245 208
rect 175 190 245 206
rect 215 168 245 190
rect 301 168 331 208
rect 387 168 417 208
rect 473 168 503 208
rect 545 206 555 240
rect 589 238 615 240
rect 671 238 701 319
rect 757 238 787 319
rect 843 238 873 319
rect 929 238 959 319
rect 589 208 1217 238
rect 589 206 615 208
rect 545 190 615 206
rect 585 168 615 190
rect 671 168 701 208
rect 757 168 787 208
rect 843 168 873 208
rect 929 168 959 208
rect 1015 168 1045 208
rect 1101 168 1131 208
rect 1187 168 1217 208
rect 215 21 245 47
rect 301 21 331 47
rect 387 21 417 47
rect 473 21 503 47
rect 585 21 615 47
rect 671 21 701 47
rect 757 21 787 47
rect 843 21 873 47
rect 929 21 959 47
rect 1015 21 1045 47
rect 1101 21 1131 47
rect 1187 21 1217 47
<< polycont >>
rect 185 206 219 240
rect 555 206 589 240
<< locali >>
rect 36 647 70 649
rect 36 515 70 613
rect 36 447 70 481
rect 36 397 70 413
rect 170 647 204 649
rect 170 585 204 613
rect 342 647 376 649
rect 170 517 204 551
rect 170 449 204 483
rect 170 381 204 415
rect 170 331 204 347
rect 256 581 290 597
rect 256 513 290 547
rect 256 445 290 479
rect 256 377 290 411
rect 256 276 290 343
rect 342 585 376 613
rect 540 647 574 649
rect 342 517 376 551
rect 342 449 376 483
rect 342 381 376 415
rect 342 331 376 347
rect 428 581 462 597
rect 428 513 462 547
rect 428 445 462 479
rect 428 377 462 411
rect 428 276 462 343
rect 540 588 574 613
rect 712 647 746 649
rect 540 520 574 554
rect 540 452 574 486
rect 540 384 574 418
rect 540 334 574 350
rect 626 588 660 604
rect 626 520 660 554
rect 626 452 660 486
rect 626 384 660 418
rect 626 276 660 350
rect 712 588 746 613
rect 884 647 918 649
rect 712 520 746 554
rect 712 452 746 486
rect 712 384 746 418
rect 712 334 746 350
rect 798 588 832 604
rect 798 520 832 554
rect 798 452 832 486
rect 798 384 832 418
rect 798 276 832 350
rect 884 588 918 613
rect 884 520 918 554
rect 884 452 918 486
rect 884 384 918 418
rect 884 334 918 350
rect 970 588 1004 604
rect 970 520 1004 554
rect 970 452 1004 486
rect 970 384 1004 418
rect 970 276 1004 350
rect 127 240 219 276
rect 127 206 185 240
rect 127 190 219 206
rect 256 240 589 276
rect 256 206 555 240
rect 256 190 589 206
rect 626 190 1176 276
rect 27 160 61 176
rect 27 53 61 126
rect 27 17 61 19
rect 170 116 204 132
rect 170 53 204 82
rect 256 124 290 190
rect 256 74 290 90
rect 342 116 376 132
rect 170 17 204 19
rect 342 53 376 82
rect 428 124 462 190
rect 428 74 462 90
rect 527 116 561 132
rect 342 17 376 19
rect 527 53 561 82
rect 626 124 660 190
rect 626 74 660 90
rect 712 116 746 132
rect 527 17 561 19
rect 712 53 746 82
rect 798 124 832 190
rect 798 74 832 90
rect 884 116 918 132
rect 712 17 746 19
rect 884 53 918 82
rect 970 124 1004 190
rect 970 74 1004 90
rect 1056 116 1090 132
rect 884 17 918 19
rect 1056 53 1090 82
rect 1142 124 1176 190
rect 1142 74 1176 90
rect 1228 116 1262 132
rect 1056 17 1090 19
rect 1228 53 1262 82
rect 1228 17 1262 19
<< viali >>
rect 36 613 70 647
rect 170 613 204 647
rect 342 613 376 647
rect 540 613 574 647
rect 712 613 746 647
rect 884 613 918 647
rect 27 19 61 53
rect 170 19 204 53
rect 342 19 376 53
rect 527 19 561 53
rect 712 19 746 53
rect 884 19 918 53
rect 1056 19 1090 53
rect 1228 19 1262 53
<< metal1 >>
rect 0 647 1344 725
rect 0 613 36 647
rect 70 613 170 647
rect 204 613 342 647
rect 376 613 540 647
rect 574 613 712 647
rect 746 613 884 647
rect 918 613 1344 647
rect 0 607 1344 613
rect 0 53 1344 59
rect 0 19 27 53
rect 61 19 170 53
rect 204 19 342 53
rect 376 19 527 53
rect 561 19 712 53
rect 746 19 884 53
rect 918 19 1056 53
rect 1090 19 1228 53
rect 1262 19 1344 53
rect 0 -59 1344 19
<< labels >>
rlabel locali 127 190 219 276 0 A
port 1 nsew signal input
rlabel locali 626 190 1176 276 0 Y
port 2 nsew signal output
rlabel metal1 0 607 1344 725 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -59 1344 59 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1344 666
string LEFclass CORE
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 338 95 590 95 76 1344 262 0 0 1344 76
string MASKHINTS_PSDM 0 590 1344 666 95 338 1344 590 0 262 1344 338 0 76 95 262
<< end >>
