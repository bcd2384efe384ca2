magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 1056 666
<< nmos >>
rect 288 55 318 160
rect 374 55 404 160
rect 460 55 490 160
rect 546 55 576 160
rect 632 55 662 160
rect 718 55 748 160
rect 804 55 834 160
<< pmos >>
rect 288 368 318 611
rect 374 368 404 611
rect 460 368 490 611
rect 546 368 576 611
rect 632 368 662 611
rect 718 368 748 611
rect 804 368 834 611
rect 890 368 920 611
<< ndiff >>
rect 235 124 288 160
rect 235 90 243 124
rect 277 90 288 124
rect 235 55 288 90
rect 318 124 374 160
rect 318 90 329 124
rect 363 90 374 124
rect 318 55 374 90
rect 404 124 460 160
rect 404 90 415 124
rect 449 90 460 124
rect 404 55 460 90
rect 490 124 546 160
rect 490 90 501 124
rect 535 90 546 124
rect 490 55 546 90
rect 576 124 632 160
rect 576 90 587 124
rect 621 90 632 124
rect 576 55 632 90
rect 662 124 718 160
rect 662 90 673 124
rect 707 90 718 124
rect 662 55 718 90
rect 748 124 804 160
rect 748 90 759 124
rect 793 90 804 124
rect 748 55 804 90
rect 834 124 887 160
rect 834 90 845 124
rect 879 90 887 124
rect 834 55 887 90
<< pdiff >>
rect 235 584 288 611
rect 235 550 243 584
rect 277 550 288 584
rect 235 516 288 550
rect 235 482 243 516
rect 277 482 288 516
rect 235 448 288 482
rect 235 414 243 448
rect 277 414 288 448
rect 235 368 288 414
rect 318 574 374 611
rect 318 540 329 574
rect 363 540 374 574
rect 318 506 374 540
rect 318 472 329 506
rect 363 472 374 506
rect 318 438 374 472
rect 318 404 329 438
rect 363 404 374 438
rect 318 368 374 404
rect 404 584 460 611
rect 404 550 415 584
rect 449 550 460 584
rect 404 516 460 550
rect 404 482 415 516
rect 449 482 460 516
rect 404 448 460 482
rect 404 414 415 448
rect 449 414 460 448
rect 404 368 460 414
rect 490 574 546 611
rect 490 540 501 574
rect 535 540 546 574
rect 490 506 546 540
rect 490 472 501 506
rect 535 472 546 506
rect 490 438 546 472
rect 490 404 501 438
rect 535 404 546 438
rect 490 368 546 404
rect 576 584 632 611
rect 576 550 587 584
rect 621 550 632 584
rect 576 516 632 550
rect 576 482 587 516
rect 621 482 632 516
rect 576 448 632 482
rect 576 414 587 448
rect 621 414 632 448
rect 576 368 632 414
rect 662 574 718 611
rect 662 540 673 574
rect 707 540 718 574
rect 662 506 718 540
rect 662 472 673 506
rect 707 472 718 506
rect 662 438 718 472
rect 662 404 673 438
rect 707 404 718 438
rect 662 368 718 404
rect 748 584 804 611
rect 748 550 759 584
rect 793 550 804 584
rect 748 516 804 550
rect 748 482 759 516
rect 793 482 804 516
rect 748 448 804 482
rect 748 414 759 448
rect 793 414 804 448
rect 748 368 804 414
rect 834 574 890 611
rect 834 540 845 574
rect 879 540 890 574
rect 834 506 890 540
rect 834 472 845 506
rect 879 472 890 506
rect 834 438 890 472
rect 834 404 845 438
rect 879 404 890 438
rect 834 368 890 404
rect 920 584 973 611
rect 920 550 931 584
rect 965 550 973 584
rect 920 516 973 550
rect 920 482 931 516
rect 965 482 973 516
rect 920 448 973 482
rect 920 414 931 448
rect 965 414 973 448
rect 920 368 973 414
<< ndiffc >>
rect 243 90 277 124
rect 329 90 363 124
rect 415 90 449 124
rect 501 90 535 124
rect 587 90 621 124
rect 673 90 707 124
rect 759 90 793 124
rect 845 90 879 124
<< pdiffc >>
rect 243 550 277 584
rect 243 482 277 516
rect 243 414 277 448
rect 329 540 363 574
rect 329 472 363 506
rect 329 404 363 438
rect 415 550 449 584
rect 415 482 449 516
rect 415 414 449 448
rect 501 540 535 574
rect 501 472 535 506
rect 501 404 535 438
rect 587 550 621 584
rect 587 482 621 516
rect 587 414 621 448
rect 673 540 707 574
rect 673 472 707 506
rect 673 404 707 438
rect 759 550 793 584
rect 759 482 793 516
rect 759 414 793 448
rect 845 540 879 574
rect 845 472 879 506
rect 845 404 879 438
rect 931 550 965 584
rect 931 482 965 516
rect 931 414 965 448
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
rect 288 611 318 637
rect 374 611 404 637
rect 460 611 490 637
rect 546 611 576 637
rect 632 611 662 637
rect 718 611 748 637
rect 804 611 834 637
rect 890 611 920 637
rect 288 337 318 368
rect 248 321 318 337
rect 248 287 258 321
rect 292 319 318 321
rect 374 319 404 368
rect 460 319 490 368
rect 546 319 576 368
rect 632 319 662 368
rect 718 319 748 368
rect 804 319 834 368
rect 890 319 920 368
rect 292 289 920 319
rect 292 287 318 289
rect 248 271 318 287
rect 288 160 318 271
rect 374 160 404 289
rect 460 160 490 289
rect 546 160 576 289
rect 632 160 662 289
rect 718 160 748 289
rect 804 160 834 289
rect 288 29 318 55
rect 374 29 404 55
rect 460 29 490 55
rect 546 29 576 55
rect 632 29 662 55
rect 718 29 748 55
rect 804 29 834 55
<< polycont >>
rect 258 287 292 321
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1056 683
rect 101 516 135 649
rect 101 466 135 482
rect 243 584 277 649
rect 243 516 277 550
rect 243 448 277 482
rect 243 398 277 414
rect 329 574 363 590
rect 329 506 363 540
rect 329 438 363 472
rect 329 350 363 404
rect 415 584 449 649
rect 415 516 449 550
rect 415 448 449 482
rect 415 398 449 414
rect 501 574 535 590
rect 501 506 535 540
rect 501 438 535 472
rect 501 350 535 404
rect 587 584 621 649
rect 587 516 621 550
rect 587 448 621 482
rect 587 398 621 414
rect 673 574 707 590
rect 673 506 707 540
rect 673 438 707 472
rect 673 350 707 404
rect 759 584 793 649
rect 759 516 793 550
rect 759 448 793 482
rect 759 398 793 414
rect 845 574 879 590
rect 845 506 879 540
rect 845 438 879 472
rect 845 350 879 404
rect 931 584 965 649
rect 931 516 965 550
rect 931 448 965 482
rect 931 398 965 414
rect 223 321 292 350
rect 223 287 258 321
rect 223 271 292 287
rect 329 271 879 350
rect 101 183 135 199
rect 101 17 135 149
rect 243 124 277 140
rect 243 17 277 90
rect 329 124 363 271
rect 329 74 363 90
rect 415 124 449 140
rect 415 17 449 90
rect 501 124 535 271
rect 501 74 535 90
rect 587 124 621 140
rect 587 17 621 90
rect 673 124 707 271
rect 673 74 707 90
rect 759 124 793 140
rect 759 17 793 90
rect 845 124 879 271
rect 845 74 879 90
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1056 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 991 649 1025 683
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
<< metal1 >>
rect 0 683 1056 725
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1056 683
rect 0 607 1056 649
rect 0 17 1056 59
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1056 17
rect 0 -59 1056 -17
<< labels >>
rlabel locali 223 271 292 350 0 A
port 1 nsew signal input
rlabel locali 329 271 879 350 0 Y
port 2 nsew signal output
rlabel metal1 0 607 1056 725 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -59 1056 59 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1056 666
string LEFclass CORE
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 76 408 160 590 0 256 1056 332 0 76 76 256 160 76 1056 256 0 0 1056 76
string MASKHINTS_PSDM 0 590 1056 666 0 408 76 590 160 408 1056 590 0 332 1056 408 76 76 160 256
<< end >>
