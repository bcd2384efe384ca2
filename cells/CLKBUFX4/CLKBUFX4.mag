magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 1440 666
<< nmos >>
rect 282 55 312 176
rect 480 55 510 158
rect 566 55 596 158
rect 652 55 682 158
rect 738 55 768 158
rect 936 55 966 176
rect 1022 55 1052 176
rect 1108 55 1138 176
rect 1194 55 1224 176
<< pmos >>
rect 282 445 312 611
rect 368 445 398 611
rect 480 393 510 611
rect 566 393 596 611
rect 652 393 682 611
rect 738 393 768 611
rect 824 393 854 611
rect 936 383 966 611
rect 1022 383 1052 611
rect 1108 383 1138 611
rect 1194 383 1224 611
rect 1280 383 1310 611
<< ndiff >>
rect 229 132 282 176
rect 229 98 237 132
rect 271 98 282 132
rect 229 55 282 98
rect 312 132 365 176
rect 312 98 323 132
rect 357 98 365 132
rect 312 55 365 98
rect 427 123 480 158
rect 427 89 435 123
rect 469 89 480 123
rect 427 55 480 89
rect 510 123 566 158
rect 510 89 521 123
rect 555 89 566 123
rect 510 55 566 89
rect 596 123 652 158
rect 596 89 607 123
rect 641 89 652 123
rect 596 55 652 89
rect 682 123 738 158
rect 682 89 693 123
rect 727 89 738 123
rect 682 55 738 89
rect 768 123 821 158
rect 768 89 779 123
rect 813 89 821 123
rect 768 55 821 89
rect 883 132 936 176
rect 883 98 891 132
rect 925 98 936 132
rect 883 55 936 98
rect 966 132 1022 176
rect 966 98 977 132
rect 1011 98 1022 132
rect 966 55 1022 98
rect 1052 132 1108 176
rect 1052 98 1063 132
rect 1097 98 1108 132
rect 1052 55 1108 98
rect 1138 132 1194 176
rect 1138 98 1149 132
rect 1183 98 1194 132
rect 1138 55 1194 98
rect 1224 132 1277 176
rect 1224 98 1235 132
rect 1269 98 1277 132
rect 1224 55 1277 98
<< pdiff >>
rect 229 579 282 611
rect 229 545 237 579
rect 271 545 282 579
rect 229 511 282 545
rect 229 477 237 511
rect 271 477 282 511
rect 229 445 282 477
rect 312 579 368 611
rect 312 545 323 579
rect 357 545 368 579
rect 312 511 368 545
rect 312 477 323 511
rect 357 477 368 511
rect 312 445 368 477
rect 398 579 480 611
rect 398 545 422 579
rect 456 545 480 579
rect 398 511 480 545
rect 398 477 422 511
rect 456 477 480 511
rect 398 445 480 477
rect 427 393 480 445
rect 510 587 566 611
rect 510 553 521 587
rect 555 553 566 587
rect 510 519 566 553
rect 510 485 521 519
rect 555 485 566 519
rect 510 451 566 485
rect 510 417 521 451
rect 555 417 566 451
rect 510 393 566 417
rect 596 587 652 611
rect 596 553 607 587
rect 641 553 652 587
rect 596 519 652 553
rect 596 485 607 519
rect 641 485 652 519
rect 596 451 652 485
rect 596 417 607 451
rect 641 417 652 451
rect 596 393 652 417
rect 682 587 738 611
rect 682 553 693 587
rect 727 553 738 587
rect 682 519 738 553
rect 682 485 693 519
rect 727 485 738 519
rect 682 451 738 485
rect 682 417 693 451
rect 727 417 738 451
rect 682 393 738 417
rect 768 587 824 611
rect 768 553 779 587
rect 813 553 824 587
rect 768 519 824 553
rect 768 485 779 519
rect 813 485 824 519
rect 768 451 824 485
rect 768 417 779 451
rect 813 417 824 451
rect 768 393 824 417
rect 854 587 936 611
rect 854 553 878 587
rect 912 553 936 587
rect 854 519 936 553
rect 854 485 878 519
rect 912 485 936 519
rect 854 451 936 485
rect 854 417 878 451
rect 912 417 936 451
rect 854 393 936 417
rect 883 383 936 393
rect 966 582 1022 611
rect 966 548 977 582
rect 1011 548 1022 582
rect 966 514 1022 548
rect 966 480 977 514
rect 1011 480 1022 514
rect 966 446 1022 480
rect 966 412 977 446
rect 1011 412 1022 446
rect 966 383 1022 412
rect 1052 584 1108 611
rect 1052 550 1063 584
rect 1097 550 1108 584
rect 1052 516 1108 550
rect 1052 482 1063 516
rect 1097 482 1108 516
rect 1052 448 1108 482
rect 1052 414 1063 448
rect 1097 414 1108 448
rect 1052 383 1108 414
rect 1138 582 1194 611
rect 1138 548 1149 582
rect 1183 548 1194 582
rect 1138 514 1194 548
rect 1138 480 1149 514
rect 1183 480 1194 514
rect 1138 446 1194 480
rect 1138 412 1149 446
rect 1183 412 1194 446
rect 1138 383 1194 412
rect 1224 584 1280 611
rect 1224 550 1235 584
rect 1269 550 1280 584
rect 1224 516 1280 550
rect 1224 482 1235 516
rect 1269 482 1280 516
rect 1224 448 1280 482
rect 1224 414 1235 448
rect 1269 414 1280 448
rect 1224 383 1280 414
rect 1310 582 1363 611
rect 1310 548 1321 582
rect 1355 548 1363 582
rect 1310 514 1363 548
rect 1310 480 1321 514
rect 1355 480 1363 514
rect 1310 446 1363 480
rect 1310 412 1321 446
rect 1355 412 1363 446
rect 1310 383 1363 412
<< ndiffc >>
rect 237 98 271 132
rect 323 98 357 132
rect 435 89 469 123
rect 521 89 555 123
rect 607 89 641 123
rect 693 89 727 123
rect 779 89 813 123
rect 891 98 925 132
rect 977 98 1011 132
rect 1063 98 1097 132
rect 1149 98 1183 132
rect 1235 98 1269 132
<< pdiffc >>
rect 237 545 271 579
rect 237 477 271 511
rect 323 545 357 579
rect 323 477 357 511
rect 422 545 456 579
rect 422 477 456 511
rect 521 553 555 587
rect 521 485 555 519
rect 521 417 555 451
rect 607 553 641 587
rect 607 485 641 519
rect 607 417 641 451
rect 693 553 727 587
rect 693 485 727 519
rect 693 417 727 451
rect 779 553 813 587
rect 779 485 813 519
rect 779 417 813 451
rect 878 553 912 587
rect 878 485 912 519
rect 878 417 912 451
rect 977 548 1011 582
rect 977 480 1011 514
rect 977 412 1011 446
rect 1063 550 1097 584
rect 1063 482 1097 516
rect 1063 414 1097 448
rect 1149 548 1183 582
rect 1149 480 1183 514
rect 1149 412 1183 446
rect 1235 550 1269 584
rect 1235 482 1269 516
rect 1235 414 1269 448
rect 1321 548 1355 582
rect 1321 480 1355 514
rect 1321 412 1355 446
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
rect 282 611 312 637
rect 368 611 398 637
rect 480 611 510 637
rect 566 611 596 637
rect 652 611 682 637
rect 738 611 768 637
rect 824 611 854 637
rect 936 611 966 637
rect 1022 611 1052 637
rect 1108 611 1138 637
rect 1194 611 1224 637
rect 1280 611 1310 637
rect 282 337 312 445
rect 242 321 312 337
rect 242 287 252 321
rect 286 319 312 321
rect 368 319 398 445
rect 480 337 510 393
rect 286 289 398 319
rect 440 321 510 337
rect 286 287 312 289
rect 242 271 312 287
rect 440 287 450 321
rect 484 319 510 321
rect 566 319 596 393
rect 652 319 682 393
rect 738 319 768 393
rect 824 319 854 393
rect 936 337 966 383
rect 484 289 854 319
rect 896 321 966 337
rect 484 287 510 289
rect 440 271 510 287
rect 282 176 312 271
rect 480 158 510 271
rect 566 158 596 289
rect 652 158 682 289
rect 738 158 768 289
rect 896 287 906 321
rect 940 319 966 321
rect 1022 319 1052 383
rect 1108 319 1138 383
rect 1194 319 1224 383
rect 1280 319 1310 383
rect 940 289 1310 319
rect 940 287 966 289
rect 896 271 966 287
rect 936 176 966 271
rect 1022 176 1052 289
rect 1108 176 1138 289
rect 1194 176 1224 289
rect 282 29 312 55
rect 480 29 510 55
rect 566 29 596 55
rect 652 29 682 55
rect 738 29 768 55
rect 936 29 966 55
rect 1022 29 1052 55
rect 1108 29 1138 55
rect 1194 29 1224 55
<< polycont >>
rect 252 287 286 321
rect 450 287 484 321
rect 906 287 940 321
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
rect 237 579 271 649
rect 237 511 271 545
rect 237 461 271 477
rect 323 579 357 595
rect 323 511 357 545
rect 323 350 357 477
rect 422 579 456 649
rect 422 511 456 545
rect 422 461 456 477
rect 521 587 555 649
rect 521 519 555 553
rect 521 451 555 485
rect 521 401 555 417
rect 607 587 641 649
rect 607 519 641 553
rect 607 451 641 485
rect 607 401 641 417
rect 693 587 727 649
rect 693 519 727 553
rect 693 451 727 485
rect 693 401 727 417
rect 779 587 813 649
rect 779 519 813 553
rect 779 451 813 485
rect 779 401 813 417
rect 878 587 912 649
rect 878 519 912 553
rect 878 451 912 485
rect 878 401 912 417
rect 977 582 1011 598
rect 977 514 1011 548
rect 977 446 1011 480
rect 977 350 1011 412
rect 1063 584 1097 649
rect 1063 516 1097 550
rect 1063 448 1097 482
rect 1063 398 1097 414
rect 1149 582 1183 598
rect 1149 514 1183 548
rect 1149 446 1183 480
rect 1149 350 1183 412
rect 1235 584 1269 649
rect 1235 516 1269 550
rect 1235 448 1269 482
rect 1235 398 1269 414
rect 1321 582 1355 598
rect 1321 514 1355 548
rect 1321 446 1355 480
rect 1321 350 1355 412
rect 223 321 286 350
rect 223 287 252 321
rect 223 271 286 287
rect 323 321 940 350
rect 323 287 450 321
rect 484 287 906 321
rect 323 271 940 287
rect 977 271 1355 350
rect 101 183 135 199
rect 101 17 135 149
rect 237 132 271 148
rect 237 17 271 98
rect 323 132 357 271
rect 323 82 357 98
rect 435 123 469 139
rect 435 17 469 89
rect 521 123 555 139
rect 521 17 555 89
rect 607 123 641 139
rect 607 17 641 89
rect 693 123 727 139
rect 693 17 727 89
rect 779 123 813 139
rect 779 17 813 89
rect 891 132 925 148
rect 891 17 925 98
rect 977 132 1011 271
rect 977 82 1011 98
rect 1063 132 1097 148
rect 1063 17 1097 98
rect 1149 132 1183 271
rect 1149 82 1183 98
rect 1235 132 1269 148
rect 1235 17 1269 98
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
rlabel locali 223 271 286 350 0 A
port 1 nsew signal input
rlabel locali 977 271 1355 350 0 Y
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
