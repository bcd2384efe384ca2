magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 1248 666
<< nmos >>
rect 242 55 272 147
rect 328 55 358 147
rect 414 55 444 147
rect 500 55 530 147
rect 612 55 642 160
rect 698 55 728 160
rect 784 55 814 160
rect 870 55 900 160
rect 956 55 986 160
rect 1042 55 1072 160
rect 1128 55 1158 160
<< pmos >>
rect 242 390 272 611
rect 328 390 358 611
rect 414 390 444 611
rect 612 397 642 611
rect 698 397 728 611
rect 784 397 814 611
rect 870 397 900 611
rect 956 397 986 611
<< ndiff >>
rect 559 147 612 160
rect 189 118 242 147
rect 189 84 197 118
rect 231 84 242 118
rect 189 55 242 84
rect 272 118 328 147
rect 272 84 283 118
rect 317 84 328 118
rect 272 55 328 84
rect 358 118 414 147
rect 358 84 369 118
rect 403 84 414 118
rect 358 55 414 84
rect 444 118 500 147
rect 444 84 455 118
rect 489 84 500 118
rect 444 55 500 84
rect 530 118 612 147
rect 530 84 554 118
rect 588 84 612 118
rect 530 55 612 84
rect 642 124 698 160
rect 642 90 653 124
rect 687 90 698 124
rect 642 55 698 90
rect 728 124 784 160
rect 728 90 739 124
rect 773 90 784 124
rect 728 55 784 90
rect 814 124 870 160
rect 814 90 825 124
rect 859 90 870 124
rect 814 55 870 90
rect 900 124 956 160
rect 900 90 911 124
rect 945 90 956 124
rect 900 55 956 90
rect 986 124 1042 160
rect 986 90 997 124
rect 1031 90 1042 124
rect 986 55 1042 90
rect 1072 124 1128 160
rect 1072 90 1083 124
rect 1117 90 1128 124
rect 1072 55 1128 90
rect 1158 124 1211 160
rect 1158 90 1169 124
rect 1203 90 1211 124
rect 1158 55 1211 90
<< pdiff >>
rect 189 585 242 611
rect 189 551 197 585
rect 231 551 242 585
rect 189 517 242 551
rect 189 483 197 517
rect 231 483 242 517
rect 189 449 242 483
rect 189 415 197 449
rect 231 415 242 449
rect 189 390 242 415
rect 272 585 328 611
rect 272 551 283 585
rect 317 551 328 585
rect 272 517 328 551
rect 272 483 283 517
rect 317 483 328 517
rect 272 449 328 483
rect 272 415 283 449
rect 317 415 328 449
rect 272 390 328 415
rect 358 585 414 611
rect 358 551 369 585
rect 403 551 414 585
rect 358 517 414 551
rect 358 483 369 517
rect 403 483 414 517
rect 358 449 414 483
rect 358 415 369 449
rect 403 415 414 449
rect 358 390 414 415
rect 444 585 497 611
rect 444 551 455 585
rect 489 551 497 585
rect 444 517 497 551
rect 444 483 455 517
rect 489 483 497 517
rect 444 449 497 483
rect 444 415 455 449
rect 489 415 497 449
rect 444 390 497 415
rect 559 589 612 611
rect 559 555 567 589
rect 601 555 612 589
rect 559 521 612 555
rect 559 487 567 521
rect 601 487 612 521
rect 559 453 612 487
rect 559 419 567 453
rect 601 419 612 453
rect 559 397 612 419
rect 642 589 698 611
rect 642 555 653 589
rect 687 555 698 589
rect 642 521 698 555
rect 642 487 653 521
rect 687 487 698 521
rect 642 453 698 487
rect 642 419 653 453
rect 687 419 698 453
rect 642 397 698 419
rect 728 589 784 611
rect 728 555 739 589
rect 773 555 784 589
rect 728 521 784 555
rect 728 487 739 521
rect 773 487 784 521
rect 728 453 784 487
rect 728 419 739 453
rect 773 419 784 453
rect 728 397 784 419
rect 814 589 870 611
rect 814 555 825 589
rect 859 555 870 589
rect 814 521 870 555
rect 814 487 825 521
rect 859 487 870 521
rect 814 453 870 487
rect 814 419 825 453
rect 859 419 870 453
rect 814 397 870 419
rect 900 589 956 611
rect 900 555 911 589
rect 945 555 956 589
rect 900 521 956 555
rect 900 487 911 521
rect 945 487 956 521
rect 900 453 956 487
rect 900 419 911 453
rect 945 419 956 453
rect 900 397 956 419
rect 986 589 1039 611
rect 986 555 997 589
rect 1031 555 1039 589
rect 986 521 1039 555
rect 986 487 997 521
rect 1031 487 1039 521
rect 986 453 1039 487
rect 986 419 997 453
rect 1031 419 1039 453
rect 986 397 1039 419
<< ndiffc >>
rect 197 84 231 118
rect 283 84 317 118
rect 369 84 403 118
rect 455 84 489 118
rect 554 84 588 118
rect 653 90 687 124
rect 739 90 773 124
rect 825 90 859 124
rect 911 90 945 124
rect 997 90 1031 124
rect 1083 90 1117 124
rect 1169 90 1203 124
<< pdiffc >>
rect 197 551 231 585
rect 197 483 231 517
rect 197 415 231 449
rect 283 551 317 585
rect 283 483 317 517
rect 283 415 317 449
rect 369 551 403 585
rect 369 483 403 517
rect 369 415 403 449
rect 455 551 489 585
rect 455 483 489 517
rect 455 415 489 449
rect 567 555 601 589
rect 567 487 601 521
rect 567 419 601 453
rect 653 555 687 589
rect 653 487 687 521
rect 653 419 687 453
rect 739 555 773 589
rect 739 487 773 521
rect 739 419 773 453
rect 825 555 859 589
rect 825 487 859 521
rect 825 419 859 453
rect 911 555 945 589
rect 911 487 945 521
rect 911 419 945 453
rect 997 555 1031 589
rect 997 487 1031 521
rect 997 419 1031 453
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
rect 242 611 272 637
rect 328 611 358 637
rect 414 611 444 637
rect 612 611 642 637
rect 698 611 728 637
rect 784 611 814 637
rect 870 611 900 637
rect 956 611 986 637
rect 242 337 272 390
rect 202 321 272 337
rect 202 287 212 321
rect 246 319 272 321
rect 328 319 358 390
rect 414 319 444 390
rect 612 337 642 397
rect 572 321 642 337
rect 246 289 530 319
rect 246 287 272 289
rect 202 271 272 287
rect 242 147 272 271
rect 328 147 358 289
rect 414 147 444 289
rect 500 147 530 289
rect 572 287 582 321
rect 616 319 642 321
rect 698 319 728 397
rect 784 319 814 397
rect 870 319 900 397
rect 956 319 986 397
rect 616 289 1158 319
rect 616 287 642 289
rect 572 271 642 287
rect 612 160 642 271
rect 698 160 728 289
rect 784 160 814 289
rect 870 160 900 289
rect 956 160 986 289
rect 1042 160 1072 289
rect 1128 160 1158 289
rect 242 29 272 55
rect 328 29 358 55
rect 414 29 444 55
rect 500 29 530 55
rect 612 29 642 55
rect 698 29 728 55
rect 784 29 814 55
rect 870 29 900 55
rect 956 29 986 55
rect 1042 29 1072 55
rect 1128 29 1158 55
<< polycont >>
rect 212 287 246 321
rect 582 287 616 321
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
rect 1217 649 1248 683
rect 101 516 135 649
rect 101 466 135 482
rect 197 585 231 649
rect 197 517 231 551
rect 197 449 231 483
rect 197 399 231 415
rect 283 585 317 601
rect 283 517 317 551
rect 283 449 317 483
rect 283 350 317 415
rect 369 585 403 649
rect 369 517 403 551
rect 369 449 403 483
rect 369 399 403 415
rect 455 585 489 601
rect 455 517 489 551
rect 455 449 489 483
rect 455 350 489 415
rect 567 589 601 649
rect 567 521 601 555
rect 567 453 601 487
rect 567 403 601 419
rect 653 589 687 605
rect 653 521 687 555
rect 653 453 687 487
rect 653 350 687 419
rect 739 589 773 649
rect 739 521 773 555
rect 739 453 773 487
rect 739 403 773 419
rect 825 589 859 605
rect 825 521 859 555
rect 825 453 859 487
rect 825 350 859 419
rect 911 589 945 649
rect 911 521 945 555
rect 911 453 945 487
rect 911 403 945 419
rect 997 589 1031 605
rect 997 521 1031 555
rect 997 453 1031 487
rect 997 350 1031 419
rect 127 321 246 350
rect 127 287 212 321
rect 127 271 246 287
rect 283 321 616 350
rect 283 287 582 321
rect 283 271 616 287
rect 653 271 1203 350
rect 101 183 135 199
rect 101 17 135 149
rect 197 118 231 134
rect 197 17 231 84
rect 283 118 317 271
rect 283 68 317 84
rect 369 118 403 134
rect 369 17 403 84
rect 455 118 489 271
rect 455 68 489 84
rect 554 118 588 134
rect 554 17 588 84
rect 653 124 687 271
rect 653 74 687 90
rect 739 124 773 140
rect 739 17 773 90
rect 825 124 859 271
rect 825 74 859 90
rect 911 124 945 140
rect 911 17 945 90
rect 997 124 1031 271
rect 997 74 1031 90
rect 1083 124 1117 140
rect 1083 17 1117 90
rect 1169 124 1203 271
rect 1169 74 1203 90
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
rect 1217 -17 1248 17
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
<< metal1 >>
rect 0 683 1248 725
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
rect 1217 649 1248 683
rect 0 607 1248 649
rect 0 17 1248 59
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
rect 1217 -17 1248 17
rect 0 -59 1248 -17
<< labels >>
rlabel locali 127 271 246 350 0 A
port 1 nsew signal input
rlabel locali 653 271 1203 350 0 Y
port 2 nsew signal output
rlabel metal1 0 607 1248 725 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -59 1248 59 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1248 666
string LEFclass CORE
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 76 408 160 590 0 256 1248 332 0 76 76 256 160 76 1248 256 0 0 1248 76
string MASKHINTS_PSDM 0 590 1248 666 0 408 76 590 160 408 1248 590 0 332 1248 408 76 76 160 256
<< end >>
