magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 1440 666
<< nmos >>
rect 281 55 321 147
rect 481 55 511 165
rect 567 55 597 165
rect 653 55 683 165
rect 739 55 769 165
rect 825 55 855 165
rect 1023 55 1053 147
rect 1109 55 1139 147
rect 1195 55 1225 147
rect 1281 55 1311 147
<< pmos >>
rect 281 368 311 611
rect 481 368 511 611
rect 567 368 597 611
rect 653 368 683 611
rect 739 368 769 611
rect 825 368 855 611
rect 911 368 941 611
rect 1023 391 1053 611
rect 1109 391 1139 611
rect 1195 391 1225 611
rect 1281 391 1311 611
<< ndiff >>
rect 228 118 281 147
rect 228 84 236 118
rect 270 84 281 118
rect 228 55 281 84
rect 321 118 374 147
rect 321 84 332 118
rect 366 84 374 118
rect 321 55 374 84
rect 428 127 481 165
rect 428 93 436 127
rect 470 93 481 127
rect 428 55 481 93
rect 511 127 567 165
rect 511 93 522 127
rect 556 93 567 127
rect 511 55 567 93
rect 597 127 653 165
rect 597 93 608 127
rect 642 93 653 127
rect 597 55 653 93
rect 683 127 739 165
rect 683 93 694 127
rect 728 93 739 127
rect 683 55 739 93
rect 769 127 825 165
rect 769 93 780 127
rect 814 93 825 127
rect 769 55 825 93
rect 855 127 908 165
rect 855 93 866 127
rect 900 93 908 127
rect 855 55 908 93
rect 970 118 1023 147
rect 970 84 978 118
rect 1012 84 1023 118
rect 970 55 1023 84
rect 1053 118 1109 147
rect 1053 84 1064 118
rect 1098 84 1109 118
rect 1053 55 1109 84
rect 1139 118 1195 147
rect 1139 84 1150 118
rect 1184 84 1195 118
rect 1139 55 1195 84
rect 1225 118 1281 147
rect 1225 84 1236 118
rect 1270 84 1281 118
rect 1225 55 1281 84
rect 1311 118 1364 147
rect 1311 84 1322 118
rect 1356 84 1364 118
rect 1311 55 1364 84
<< pdiff >>
rect 228 584 281 611
rect 228 550 236 584
rect 270 550 281 584
rect 228 516 281 550
rect 228 482 236 516
rect 270 482 281 516
rect 228 448 281 482
rect 228 414 236 448
rect 270 414 281 448
rect 228 368 281 414
rect 311 574 374 611
rect 311 540 332 574
rect 366 540 374 574
rect 311 506 374 540
rect 311 472 332 506
rect 366 472 374 506
rect 311 438 374 472
rect 311 404 332 438
rect 366 404 374 438
rect 311 368 374 404
rect 428 584 481 611
rect 428 550 436 584
rect 470 550 481 584
rect 428 516 481 550
rect 428 482 436 516
rect 470 482 481 516
rect 428 448 481 482
rect 428 414 436 448
rect 470 414 481 448
rect 428 368 481 414
rect 511 584 567 611
rect 511 550 522 584
rect 556 550 567 584
rect 511 516 567 550
rect 511 482 522 516
rect 556 482 567 516
rect 511 448 567 482
rect 511 414 522 448
rect 556 414 567 448
rect 511 368 567 414
rect 597 584 653 611
rect 597 550 608 584
rect 642 550 653 584
rect 597 516 653 550
rect 597 482 608 516
rect 642 482 653 516
rect 597 448 653 482
rect 597 414 608 448
rect 642 414 653 448
rect 597 368 653 414
rect 683 584 739 611
rect 683 550 694 584
rect 728 550 739 584
rect 683 516 739 550
rect 683 482 694 516
rect 728 482 739 516
rect 683 448 739 482
rect 683 414 694 448
rect 728 414 739 448
rect 683 368 739 414
rect 769 584 825 611
rect 769 550 780 584
rect 814 550 825 584
rect 769 516 825 550
rect 769 482 780 516
rect 814 482 825 516
rect 769 448 825 482
rect 769 414 780 448
rect 814 414 825 448
rect 769 368 825 414
rect 855 584 911 611
rect 855 550 866 584
rect 900 550 911 584
rect 855 516 911 550
rect 855 482 866 516
rect 900 482 911 516
rect 855 448 911 482
rect 855 414 866 448
rect 900 414 911 448
rect 855 368 911 414
rect 941 586 1023 611
rect 941 552 965 586
rect 999 552 1023 586
rect 941 518 1023 552
rect 941 484 965 518
rect 999 484 1023 518
rect 941 450 1023 484
rect 941 416 965 450
rect 999 416 1023 450
rect 941 391 1023 416
rect 1053 586 1109 611
rect 1053 552 1064 586
rect 1098 552 1109 586
rect 1053 518 1109 552
rect 1053 484 1064 518
rect 1098 484 1109 518
rect 1053 450 1109 484
rect 1053 416 1064 450
rect 1098 416 1109 450
rect 1053 391 1109 416
rect 1139 586 1195 611
rect 1139 552 1150 586
rect 1184 552 1195 586
rect 1139 518 1195 552
rect 1139 484 1150 518
rect 1184 484 1195 518
rect 1139 450 1195 484
rect 1139 416 1150 450
rect 1184 416 1195 450
rect 1139 391 1195 416
rect 1225 586 1281 611
rect 1225 552 1236 586
rect 1270 552 1281 586
rect 1225 518 1281 552
rect 1225 484 1236 518
rect 1270 484 1281 518
rect 1225 450 1281 484
rect 1225 416 1236 450
rect 1270 416 1281 450
rect 1225 391 1281 416
rect 1311 586 1364 611
rect 1311 552 1322 586
rect 1356 552 1364 586
rect 1311 518 1364 552
rect 1311 484 1322 518
rect 1356 484 1364 518
rect 1311 450 1364 484
rect 1311 416 1322 450
rect 1356 416 1364 450
rect 1311 391 1364 416
rect 941 368 994 391
<< ndiffc >>
rect 236 84 270 118
rect 332 84 366 118
rect 436 93 470 127
rect 522 93 556 127
rect 608 93 642 127
rect 694 93 728 127
rect 780 93 814 127
rect 866 93 900 127
rect 978 84 1012 118
rect 1064 84 1098 118
rect 1150 84 1184 118
rect 1236 84 1270 118
rect 1322 84 1356 118
<< pdiffc >>
rect 236 550 270 584
rect 236 482 270 516
rect 236 414 270 448
rect 332 540 366 574
rect 332 472 366 506
rect 332 404 366 438
rect 436 550 470 584
rect 436 482 470 516
rect 436 414 470 448
rect 522 550 556 584
rect 522 482 556 516
rect 522 414 556 448
rect 608 550 642 584
rect 608 482 642 516
rect 608 414 642 448
rect 694 550 728 584
rect 694 482 728 516
rect 694 414 728 448
rect 780 550 814 584
rect 780 482 814 516
rect 780 414 814 448
rect 866 550 900 584
rect 866 482 900 516
rect 866 414 900 448
rect 965 552 999 586
rect 965 484 999 518
rect 965 416 999 450
rect 1064 552 1098 586
rect 1064 484 1098 518
rect 1064 416 1098 450
rect 1150 552 1184 586
rect 1150 484 1184 518
rect 1150 416 1184 450
rect 1236 552 1270 586
rect 1236 484 1270 518
rect 1236 416 1270 450
rect 1322 552 1356 586
rect 1322 484 1356 518
rect 1322 416 1356 450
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
rect 281 611 311 637
rect 481 611 511 637
rect 567 611 597 637
rect 653 611 683 637
rect 739 611 769 637
rect 825 611 855 637
rect 911 611 941 637
rect 1023 611 1053 637
rect 1109 611 1139 637
rect 1195 611 1225 637
rect 1281 611 1311 637
rect 281 337 311 368
rect 481 337 511 368
rect 241 321 311 337
rect 241 287 251 321
rect 285 319 311 321
rect 441 321 511 337
rect 285 287 321 319
rect 241 271 321 287
rect 441 287 451 321
rect 485 319 511 321
rect 567 319 597 368
rect 653 319 683 368
rect 739 319 769 368
rect 825 319 855 368
rect 911 319 941 368
rect 1023 337 1053 391
rect 485 289 941 319
rect 983 321 1053 337
rect 485 287 511 289
rect 441 271 511 287
rect 281 147 321 271
rect 481 165 511 271
rect 567 165 597 289
rect 653 165 683 289
rect 739 165 769 289
rect 825 165 855 289
rect 983 287 993 321
rect 1027 319 1053 321
rect 1109 319 1139 391
rect 1195 319 1225 391
rect 1281 319 1311 391
rect 1027 289 1311 319
rect 1027 287 1053 289
rect 983 271 1053 287
rect 1023 147 1053 271
rect 1109 147 1139 289
rect 1195 147 1225 289
rect 1281 147 1311 289
rect 281 29 321 55
rect 481 29 511 55
rect 567 29 597 55
rect 653 29 683 55
rect 739 29 769 55
rect 825 29 855 55
rect 1023 29 1053 55
rect 1109 29 1139 55
rect 1195 29 1225 55
rect 1281 29 1311 55
<< polycont >>
rect 251 287 285 321
rect 451 287 485 321
rect 993 287 1027 321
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
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1440 683
rect 101 516 135 649
rect 101 466 135 482
rect 236 584 270 649
rect 236 516 270 550
rect 236 448 270 482
rect 236 398 270 414
rect 332 574 366 590
rect 332 506 366 540
rect 332 438 366 472
rect 332 350 366 404
rect 436 584 470 649
rect 436 516 470 550
rect 436 448 470 482
rect 436 398 470 414
rect 522 584 556 649
rect 522 516 556 550
rect 522 448 556 482
rect 522 398 556 414
rect 608 584 642 649
rect 608 516 642 550
rect 608 448 642 482
rect 608 398 642 414
rect 694 584 728 649
rect 694 516 728 550
rect 694 448 728 482
rect 694 398 728 414
rect 780 584 814 649
rect 780 516 814 550
rect 780 448 814 482
rect 780 398 814 414
rect 866 584 900 649
rect 866 516 900 550
rect 866 448 900 482
rect 866 398 900 414
rect 965 586 999 649
rect 965 518 999 552
rect 965 450 999 484
rect 965 400 999 416
rect 1064 586 1098 602
rect 1064 518 1098 552
rect 1064 450 1098 484
rect 1064 350 1098 416
rect 1150 586 1184 649
rect 1150 518 1184 552
rect 1150 450 1184 484
rect 1150 400 1184 416
rect 1236 586 1270 602
rect 1236 518 1270 552
rect 1236 450 1270 484
rect 1236 350 1270 416
rect 1322 586 1356 649
rect 1322 518 1356 552
rect 1322 450 1356 484
rect 1322 400 1356 416
rect 223 321 285 350
rect 223 287 251 321
rect 223 271 285 287
rect 332 321 1027 350
rect 332 287 451 321
rect 485 287 993 321
rect 332 271 1027 287
rect 1064 271 1270 350
rect 101 183 135 199
rect 101 17 135 149
rect 236 118 270 134
rect 236 17 270 84
rect 332 118 366 271
rect 332 68 366 84
rect 436 127 470 143
rect 436 17 470 93
rect 522 127 556 143
rect 522 17 556 93
rect 608 127 642 143
rect 608 17 642 93
rect 694 127 728 143
rect 694 17 728 93
rect 780 127 814 143
rect 780 17 814 93
rect 866 127 900 143
rect 866 17 900 93
rect 978 118 1012 134
rect 978 17 1012 84
rect 1064 118 1098 271
rect 1064 68 1098 84
rect 1150 118 1184 134
rect 1150 17 1184 84
rect 1236 118 1270 271
rect 1236 68 1270 84
rect 1322 118 1356 134
rect 1322 17 1356 84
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
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1440 17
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
rect 1087 649 1121 683
rect 1183 649 1217 683
rect 1279 649 1313 683
rect 1375 649 1409 683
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
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
<< metal1 >>
rect 0 683 1440 725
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
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1440 683
rect 0 607 1440 649
rect 0 17 1440 59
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
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1440 17
rect 0 -59 1440 -17
<< labels >>
rlabel locali 223 271 285 350 0 A
port 1 nsew signal input
rlabel locali 1064 271 1270 350 0 Y
port 2 nsew signal output
rlabel metal1 0 607 1440 725 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -59 1440 59 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1440 666
string LEFclass CORE
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 76 408 160 590 0 256 1440 332 0 76 76 256 160 76 1440 256 0 0 1440 76
string MASKHINTS_PSDM 0 590 1440 666 0 408 76 590 160 408 1440 590 0 332 1440 408 76 76 160 256
<< end >>
