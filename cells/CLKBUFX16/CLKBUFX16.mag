magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 1920 666
<< nmos >>
rect 264 55 294 147
rect 462 55 492 147
rect 574 55 604 168
rect 660 55 690 168
rect 746 55 776 168
rect 832 55 862 168
rect 918 55 948 168
rect 1004 55 1034 168
rect 1090 55 1120 168
rect 1176 55 1206 168
rect 1262 55 1292 168
rect 1348 55 1378 168
rect 1434 55 1464 168
rect 1520 55 1550 168
rect 1606 55 1636 168
<< pmos >>
rect 264 482 294 611
rect 350 482 380 611
rect 462 368 492 611
rect 574 377 604 611
rect 660 377 690 611
rect 746 377 776 611
rect 832 377 862 611
rect 918 377 948 611
rect 1004 377 1034 611
rect 1090 377 1120 611
rect 1176 377 1206 611
rect 1262 377 1292 611
rect 1348 377 1378 611
rect 1434 377 1464 611
rect 1520 377 1550 611
rect 1606 377 1636 611
rect 1692 377 1722 611
rect 1778 377 1808 611
<< ndiff >>
rect 521 147 574 168
rect 211 118 264 147
rect 211 84 219 118
rect 253 84 264 118
rect 211 55 264 84
rect 294 118 347 147
rect 294 84 305 118
rect 339 84 347 118
rect 294 55 347 84
rect 409 118 462 147
rect 409 84 417 118
rect 451 84 462 118
rect 409 55 462 84
rect 492 118 574 147
rect 492 84 516 118
rect 550 84 574 118
rect 492 55 574 84
rect 604 128 660 168
rect 604 94 615 128
rect 649 94 660 128
rect 604 55 660 94
rect 690 128 746 168
rect 690 94 701 128
rect 735 94 746 128
rect 690 55 746 94
rect 776 128 832 168
rect 776 94 787 128
rect 821 94 832 128
rect 776 55 832 94
rect 862 128 918 168
rect 862 94 873 128
rect 907 94 918 128
rect 862 55 918 94
rect 948 128 1004 168
rect 948 94 959 128
rect 993 94 1004 128
rect 948 55 1004 94
rect 1034 128 1090 168
rect 1034 94 1045 128
rect 1079 94 1090 128
rect 1034 55 1090 94
rect 1120 128 1176 168
rect 1120 94 1131 128
rect 1165 94 1176 128
rect 1120 55 1176 94
rect 1206 128 1262 168
rect 1206 94 1217 128
rect 1251 94 1262 128
rect 1206 55 1262 94
rect 1292 128 1348 168
rect 1292 94 1303 128
rect 1337 94 1348 128
rect 1292 55 1348 94
rect 1378 128 1434 168
rect 1378 94 1389 128
rect 1423 94 1434 128
rect 1378 55 1434 94
rect 1464 128 1520 168
rect 1464 94 1475 128
rect 1509 94 1520 128
rect 1464 55 1520 94
rect 1550 128 1606 168
rect 1550 94 1561 128
rect 1595 94 1606 128
rect 1550 55 1606 94
rect 1636 128 1689 168
rect 1636 94 1647 128
rect 1681 94 1689 128
rect 1636 55 1689 94
<< pdiff >>
rect 211 597 264 611
rect 211 563 219 597
rect 253 563 264 597
rect 211 529 264 563
rect 211 495 219 529
rect 253 495 264 529
rect 211 482 264 495
rect 294 597 350 611
rect 294 563 305 597
rect 339 563 350 597
rect 294 529 350 563
rect 294 495 305 529
rect 339 495 350 529
rect 294 482 350 495
rect 380 597 462 611
rect 380 563 404 597
rect 438 563 462 597
rect 380 529 462 563
rect 380 495 404 529
rect 438 495 462 529
rect 380 482 462 495
rect 409 368 462 482
rect 492 584 574 611
rect 492 550 516 584
rect 550 550 574 584
rect 492 516 574 550
rect 492 482 516 516
rect 550 482 574 516
rect 492 448 574 482
rect 492 414 516 448
rect 550 414 574 448
rect 492 377 574 414
rect 604 579 660 611
rect 604 545 615 579
rect 649 545 660 579
rect 604 511 660 545
rect 604 477 615 511
rect 649 477 660 511
rect 604 443 660 477
rect 604 409 615 443
rect 649 409 660 443
rect 604 377 660 409
rect 690 584 746 611
rect 690 550 701 584
rect 735 550 746 584
rect 690 516 746 550
rect 690 482 701 516
rect 735 482 746 516
rect 690 448 746 482
rect 690 414 701 448
rect 735 414 746 448
rect 690 377 746 414
rect 776 579 832 611
rect 776 545 787 579
rect 821 545 832 579
rect 776 511 832 545
rect 776 477 787 511
rect 821 477 832 511
rect 776 443 832 477
rect 776 409 787 443
rect 821 409 832 443
rect 776 377 832 409
rect 862 584 918 611
rect 862 550 873 584
rect 907 550 918 584
rect 862 516 918 550
rect 862 482 873 516
rect 907 482 918 516
rect 862 448 918 482
rect 862 414 873 448
rect 907 414 918 448
rect 862 377 918 414
rect 948 579 1004 611
rect 948 545 959 579
rect 993 545 1004 579
rect 948 511 1004 545
rect 948 477 959 511
rect 993 477 1004 511
rect 948 443 1004 477
rect 948 409 959 443
rect 993 409 1004 443
rect 948 377 1004 409
rect 1034 584 1090 611
rect 1034 550 1045 584
rect 1079 550 1090 584
rect 1034 516 1090 550
rect 1034 482 1045 516
rect 1079 482 1090 516
rect 1034 448 1090 482
rect 1034 414 1045 448
rect 1079 414 1090 448
rect 1034 377 1090 414
rect 1120 579 1176 611
rect 1120 545 1131 579
rect 1165 545 1176 579
rect 1120 511 1176 545
rect 1120 477 1131 511
rect 1165 477 1176 511
rect 1120 443 1176 477
rect 1120 409 1131 443
rect 1165 409 1176 443
rect 1120 377 1176 409
rect 1206 584 1262 611
rect 1206 550 1217 584
rect 1251 550 1262 584
rect 1206 516 1262 550
rect 1206 482 1217 516
rect 1251 482 1262 516
rect 1206 448 1262 482
rect 1206 414 1217 448
rect 1251 414 1262 448
rect 1206 377 1262 414
rect 1292 579 1348 611
rect 1292 545 1303 579
rect 1337 545 1348 579
rect 1292 511 1348 545
rect 1292 477 1303 511
rect 1337 477 1348 511
rect 1292 443 1348 477
rect 1292 409 1303 443
rect 1337 409 1348 443
rect 1292 377 1348 409
rect 1378 584 1434 611
rect 1378 550 1389 584
rect 1423 550 1434 584
rect 1378 516 1434 550
rect 1378 482 1389 516
rect 1423 482 1434 516
rect 1378 448 1434 482
rect 1378 414 1389 448
rect 1423 414 1434 448
rect 1378 377 1434 414
rect 1464 579 1520 611
rect 1464 545 1475 579
rect 1509 545 1520 579
rect 1464 511 1520 545
rect 1464 477 1475 511
rect 1509 477 1520 511
rect 1464 443 1520 477
rect 1464 409 1475 443
rect 1509 409 1520 443
rect 1464 377 1520 409
rect 1550 584 1606 611
rect 1550 550 1561 584
rect 1595 550 1606 584
rect 1550 516 1606 550
rect 1550 482 1561 516
rect 1595 482 1606 516
rect 1550 448 1606 482
rect 1550 414 1561 448
rect 1595 414 1606 448
rect 1550 377 1606 414
rect 1636 579 1692 611
rect 1636 545 1647 579
rect 1681 545 1692 579
rect 1636 511 1692 545
rect 1636 477 1647 511
rect 1681 477 1692 511
rect 1636 443 1692 477
rect 1636 409 1647 443
rect 1681 409 1692 443
rect 1636 377 1692 409
rect 1722 584 1778 611
rect 1722 550 1733 584
rect 1767 550 1778 584
rect 1722 516 1778 550
rect 1722 482 1733 516
rect 1767 482 1778 516
rect 1722 448 1778 482
rect 1722 414 1733 448
rect 1767 414 1778 448
rect 1722 377 1778 414
rect 1808 579 1861 611
rect 1808 545 1819 579
rect 1853 545 1861 579
rect 1808 511 1861 545
rect 1808 477 1819 511
rect 1853 477 1861 511
rect 1808 443 1861 477
rect 1808 409 1819 443
rect 1853 409 1861 443
rect 1808 377 1861 409
rect 492 368 545 377
<< ndiffc >>
rect 219 84 253 118
rect 305 84 339 118
rect 417 84 451 118
rect 516 84 550 118
rect 615 94 649 128
rect 701 94 735 128
rect 787 94 821 128
rect 873 94 907 128
rect 959 94 993 128
rect 1045 94 1079 128
rect 1131 94 1165 128
rect 1217 94 1251 128
rect 1303 94 1337 128
rect 1389 94 1423 128
rect 1475 94 1509 128
rect 1561 94 1595 128
rect 1647 94 1681 128
<< pdiffc >>
rect 219 563 253 597
rect 219 495 253 529
rect 305 563 339 597
rect 305 495 339 529
rect 404 563 438 597
rect 404 495 438 529
rect 516 550 550 584
rect 516 482 550 516
rect 516 414 550 448
rect 615 545 649 579
rect 615 477 649 511
rect 615 409 649 443
rect 701 550 735 584
rect 701 482 735 516
rect 701 414 735 448
rect 787 545 821 579
rect 787 477 821 511
rect 787 409 821 443
rect 873 550 907 584
rect 873 482 907 516
rect 873 414 907 448
rect 959 545 993 579
rect 959 477 993 511
rect 959 409 993 443
rect 1045 550 1079 584
rect 1045 482 1079 516
rect 1045 414 1079 448
rect 1131 545 1165 579
rect 1131 477 1165 511
rect 1131 409 1165 443
rect 1217 550 1251 584
rect 1217 482 1251 516
rect 1217 414 1251 448
rect 1303 545 1337 579
rect 1303 477 1337 511
rect 1303 409 1337 443
rect 1389 550 1423 584
rect 1389 482 1423 516
rect 1389 414 1423 448
rect 1475 545 1509 579
rect 1475 477 1509 511
rect 1475 409 1509 443
rect 1561 550 1595 584
rect 1561 482 1595 516
rect 1561 414 1595 448
rect 1647 545 1681 579
rect 1647 477 1681 511
rect 1647 409 1681 443
rect 1733 550 1767 584
rect 1733 482 1767 516
rect 1733 414 1767 448
rect 1819 545 1853 579
rect 1819 477 1853 511
rect 1819 409 1853 443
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
rect 264 611 294 637
rect 350 611 380 637
rect 462 611 492 637
rect 574 611 604 637
rect 660 611 690 637
rect 746 611 776 637
rect 832 611 862 637
rect 918 611 948 637
rect 1004 611 1034 637
rect 1090 611 1120 637
rect 1176 611 1206 637
rect 1262 611 1292 637
rect 1348 611 1378 637
rect 1434 611 1464 637
rect 1520 611 1550 637
rect 1606 611 1636 637
rect 1692 611 1722 637
rect 1778 611 1808 637
rect 264 337 294 482
rect 224 321 294 337
rect 224 287 234 321
rect 268 319 294 321
rect 350 319 380 482
rect 462 337 492 368
rect 574 337 604 377
rect 268 289 380 319
rect 422 321 492 337
rect 268 287 294 289
rect 224 271 294 287
rect 422 287 432 321
rect 466 287 492 321
rect 422 271 492 287
rect 534 321 604 337
rect 534 287 544 321
rect 578 319 604 321
rect 660 319 690 377
rect 746 319 776 377
rect 832 319 862 377
rect 918 319 948 377
rect 1004 319 1034 377
rect 1090 319 1120 377
rect 1176 319 1206 377
rect 1262 319 1292 377
rect 1348 319 1378 377
rect 1434 319 1464 377
rect 1520 319 1550 377
rect 1606 319 1636 377
rect 1692 319 1722 377
rect 1778 319 1808 377
rect 578 289 1808 319
rect 578 287 604 289
rect 534 271 604 287
rect 264 147 294 271
rect 462 147 492 271
rect 574 168 604 271
rect 660 168 690 289
rect 746 168 776 289
rect 832 168 862 289
rect 918 168 948 289
rect 1004 168 1034 289
rect 1090 168 1120 289
rect 1176 168 1206 289
rect 1262 168 1292 289
rect 1348 168 1378 289
rect 1434 168 1464 289
rect 1520 168 1550 289
rect 1606 168 1636 289
rect 264 29 294 55
rect 462 29 492 55
rect 574 29 604 55
rect 660 29 690 55
rect 746 29 776 55
rect 832 29 862 55
rect 918 29 948 55
rect 1004 29 1034 55
rect 1090 29 1120 55
rect 1176 29 1206 55
rect 1262 29 1292 55
rect 1348 29 1378 55
rect 1434 29 1464 55
rect 1520 29 1550 55
rect 1606 29 1636 55
<< polycont >>
rect 234 287 268 321
rect 432 287 466 321
rect 544 287 578 321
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
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1663 683
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1920 683
rect 101 516 135 649
rect 101 466 135 482
rect 219 597 253 649
rect 219 529 253 563
rect 219 479 253 495
rect 305 597 339 613
rect 305 529 339 563
rect 305 350 339 495
rect 404 597 438 649
rect 404 529 438 563
rect 404 479 438 495
rect 516 584 550 649
rect 516 516 550 550
rect 516 448 550 482
rect 516 398 550 414
rect 615 579 649 595
rect 615 511 649 545
rect 615 443 649 477
rect 615 350 649 409
rect 701 584 735 649
rect 701 516 735 550
rect 701 448 735 482
rect 701 398 735 414
rect 787 579 821 595
rect 787 511 821 545
rect 787 443 821 477
rect 787 350 821 409
rect 873 584 907 649
rect 873 516 907 550
rect 873 448 907 482
rect 873 398 907 414
rect 959 579 993 595
rect 959 511 993 545
rect 959 443 993 477
rect 959 350 993 409
rect 1045 584 1079 649
rect 1045 516 1079 550
rect 1045 448 1079 482
rect 1045 398 1079 414
rect 1131 579 1165 595
rect 1131 511 1165 545
rect 1131 443 1165 477
rect 1131 350 1165 409
rect 1217 584 1251 649
rect 1217 516 1251 550
rect 1217 448 1251 482
rect 1217 398 1251 414
rect 1303 579 1337 595
rect 1303 511 1337 545
rect 1303 443 1337 477
rect 1303 350 1337 409
rect 1389 584 1423 649
rect 1389 516 1423 550
rect 1389 448 1423 482
rect 1389 398 1423 414
rect 1475 579 1509 595
rect 1475 511 1509 545
rect 1475 443 1509 477
rect 1475 350 1509 409
rect 1561 584 1595 649
rect 1561 516 1595 550
rect 1561 448 1595 482
rect 1561 398 1595 414
rect 1647 579 1681 595
rect 1647 511 1681 545
rect 1647 443 1681 477
rect 1647 350 1681 409
rect 1733 584 1767 649
rect 1733 516 1767 550
rect 1733 448 1767 482
rect 1733 398 1767 414
rect 1819 579 1853 595
rect 1819 511 1853 545
rect 1819 443 1853 477
rect 1819 350 1853 409
rect 223 321 268 350
rect 223 287 234 321
rect 223 271 268 287
rect 305 321 578 350
rect 305 287 432 321
rect 466 287 544 321
rect 305 271 578 287
rect 615 271 1853 350
rect 101 183 135 199
rect 101 17 135 149
rect 219 118 253 134
rect 219 17 253 84
rect 305 118 339 271
rect 305 68 339 84
rect 417 118 451 134
rect 417 17 451 84
rect 516 118 550 134
rect 516 17 550 84
rect 615 128 649 271
rect 615 78 649 94
rect 701 128 735 144
rect 701 17 735 94
rect 787 128 821 271
rect 787 78 821 94
rect 873 128 907 144
rect 873 17 907 94
rect 959 128 993 271
rect 959 78 993 94
rect 1045 128 1079 144
rect 1045 17 1079 94
rect 1131 128 1165 271
rect 1131 78 1165 94
rect 1217 128 1251 144
rect 1217 17 1251 94
rect 1303 128 1337 271
rect 1303 78 1337 94
rect 1389 128 1423 144
rect 1389 17 1423 94
rect 1475 128 1509 271
rect 1475 78 1509 94
rect 1561 128 1595 144
rect 1561 17 1595 94
rect 1647 128 1681 271
rect 1647 78 1681 94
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
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1920 17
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
rect 1471 649 1505 683
rect 1567 649 1601 683
rect 1663 649 1697 683
rect 1759 649 1793 683
rect 1855 649 1889 683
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
rect 1471 -17 1505 17
rect 1567 -17 1601 17
rect 1663 -17 1697 17
rect 1759 -17 1793 17
rect 1855 -17 1889 17
<< metal1 >>
rect 0 683 1920 725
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
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1663 683
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1920 683
rect 0 607 1920 649
rect 0 17 1920 59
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
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1920 17
rect 0 -59 1920 -17
<< labels >>
rlabel locali 223 271 268 350 0 A
port 1 nsew signal input
rlabel locali 615 271 1853 350 0 Y
port 2 nsew signal output
rlabel metal1 0 607 1920 725 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -59 1920 59 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1920 666
string LEFclass CORE
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 76 408 160 590 0 256 1920 332 0 76 76 256 160 76 1920 256 0 0 1920 76
string MASKHINTS_PSDM 0 590 1920 666 0 408 76 590 160 408 1920 590 0 332 1920 408 76 76 160 256
<< end >>
