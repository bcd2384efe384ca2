magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 1344 666
<< nmos >>
rect 247 55 277 176
rect 333 55 363 176
rect 419 55 449 176
rect 505 55 535 176
rect 617 55 647 176
rect 703 55 733 176
rect 789 55 819 176
rect 875 55 905 176
rect 961 55 991 176
rect 1047 55 1077 176
rect 1133 55 1163 176
rect 1219 55 1249 176
<< pmos >>
rect 247 375 277 611
rect 333 375 363 611
rect 419 375 449 611
rect 505 375 535 611
rect 617 397 647 611
rect 703 397 733 611
rect 789 397 819 611
rect 875 397 905 611
rect 961 397 991 611
rect 1047 397 1077 611
rect 1133 397 1163 611
<< ndiff >>
rect 194 132 247 176
rect 194 98 202 132
rect 236 98 247 132
rect 194 55 247 98
rect 277 132 333 176
rect 277 98 288 132
rect 322 98 333 132
rect 277 55 333 98
rect 363 132 419 176
rect 363 98 374 132
rect 408 98 419 132
rect 363 55 419 98
rect 449 132 505 176
rect 449 98 460 132
rect 494 98 505 132
rect 449 55 505 98
rect 535 132 617 176
rect 535 98 559 132
rect 593 98 617 132
rect 535 55 617 98
rect 647 132 703 176
rect 647 98 658 132
rect 692 98 703 132
rect 647 55 703 98
rect 733 132 789 176
rect 733 98 744 132
rect 778 98 789 132
rect 733 55 789 98
rect 819 132 875 176
rect 819 98 830 132
rect 864 98 875 132
rect 819 55 875 98
rect 905 132 961 176
rect 905 98 916 132
rect 950 98 961 132
rect 905 55 961 98
rect 991 132 1047 176
rect 991 98 1002 132
rect 1036 98 1047 132
rect 991 55 1047 98
rect 1077 132 1133 176
rect 1077 98 1088 132
rect 1122 98 1133 132
rect 1077 55 1133 98
rect 1163 132 1219 176
rect 1163 98 1174 132
rect 1208 98 1219 132
rect 1163 55 1219 98
rect 1249 132 1302 176
rect 1249 98 1260 132
rect 1294 98 1302 132
rect 1249 55 1302 98
<< pdiff >>
rect 194 584 247 611
rect 194 550 202 584
rect 236 550 247 584
rect 194 516 247 550
rect 194 482 202 516
rect 236 482 247 516
rect 194 448 247 482
rect 194 414 202 448
rect 236 414 247 448
rect 194 375 247 414
rect 277 578 333 611
rect 277 544 288 578
rect 322 544 333 578
rect 277 510 333 544
rect 277 476 288 510
rect 322 476 333 510
rect 277 442 333 476
rect 277 408 288 442
rect 322 408 333 442
rect 277 375 333 408
rect 363 584 419 611
rect 363 550 374 584
rect 408 550 419 584
rect 363 516 419 550
rect 363 482 374 516
rect 408 482 419 516
rect 363 448 419 482
rect 363 414 374 448
rect 408 414 419 448
rect 363 375 419 414
rect 449 578 505 611
rect 449 544 460 578
rect 494 544 505 578
rect 449 510 505 544
rect 449 476 460 510
rect 494 476 505 510
rect 449 442 505 476
rect 449 408 460 442
rect 494 408 505 442
rect 449 375 505 408
rect 535 589 617 611
rect 535 555 559 589
rect 593 555 617 589
rect 535 521 617 555
rect 535 487 559 521
rect 593 487 617 521
rect 535 453 617 487
rect 535 419 559 453
rect 593 419 617 453
rect 535 397 617 419
rect 647 589 703 611
rect 647 555 658 589
rect 692 555 703 589
rect 647 521 703 555
rect 647 487 658 521
rect 692 487 703 521
rect 647 453 703 487
rect 647 419 658 453
rect 692 419 703 453
rect 647 397 703 419
rect 733 589 789 611
rect 733 555 744 589
rect 778 555 789 589
rect 733 521 789 555
rect 733 487 744 521
rect 778 487 789 521
rect 733 453 789 487
rect 733 419 744 453
rect 778 419 789 453
rect 733 397 789 419
rect 819 589 875 611
rect 819 555 830 589
rect 864 555 875 589
rect 819 521 875 555
rect 819 487 830 521
rect 864 487 875 521
rect 819 453 875 487
rect 819 419 830 453
rect 864 419 875 453
rect 819 397 875 419
rect 905 589 961 611
rect 905 555 916 589
rect 950 555 961 589
rect 905 521 961 555
rect 905 487 916 521
rect 950 487 961 521
rect 905 453 961 487
rect 905 419 916 453
rect 950 419 961 453
rect 905 397 961 419
rect 991 589 1047 611
rect 991 555 1002 589
rect 1036 555 1047 589
rect 991 521 1047 555
rect 991 487 1002 521
rect 1036 487 1047 521
rect 991 453 1047 487
rect 991 419 1002 453
rect 1036 419 1047 453
rect 991 397 1047 419
rect 1077 589 1133 611
rect 1077 555 1088 589
rect 1122 555 1133 589
rect 1077 521 1133 555
rect 1077 487 1088 521
rect 1122 487 1133 521
rect 1077 453 1133 487
rect 1077 419 1088 453
rect 1122 419 1133 453
rect 1077 397 1133 419
rect 1163 589 1216 611
rect 1163 555 1174 589
rect 1208 555 1216 589
rect 1163 521 1216 555
rect 1163 487 1174 521
rect 1208 487 1216 521
rect 1163 453 1216 487
rect 1163 419 1174 453
rect 1208 419 1216 453
rect 1163 397 1216 419
rect 535 375 588 397
<< ndiffc >>
rect 202 98 236 132
rect 288 98 322 132
rect 374 98 408 132
rect 460 98 494 132
rect 559 98 593 132
rect 658 98 692 132
rect 744 98 778 132
rect 830 98 864 132
rect 916 98 950 132
rect 1002 98 1036 132
rect 1088 98 1122 132
rect 1174 98 1208 132
rect 1260 98 1294 132
<< pdiffc >>
rect 202 550 236 584
rect 202 482 236 516
rect 202 414 236 448
rect 288 544 322 578
rect 288 476 322 510
rect 288 408 322 442
rect 374 550 408 584
rect 374 482 408 516
rect 374 414 408 448
rect 460 544 494 578
rect 460 476 494 510
rect 460 408 494 442
rect 559 555 593 589
rect 559 487 593 521
rect 559 419 593 453
rect 658 555 692 589
rect 658 487 692 521
rect 658 419 692 453
rect 744 555 778 589
rect 744 487 778 521
rect 744 419 778 453
rect 830 555 864 589
rect 830 487 864 521
rect 830 419 864 453
rect 916 555 950 589
rect 916 487 950 521
rect 916 419 950 453
rect 1002 555 1036 589
rect 1002 487 1036 521
rect 1002 419 1036 453
rect 1088 555 1122 589
rect 1088 487 1122 521
rect 1088 419 1122 453
rect 1174 555 1208 589
rect 1174 487 1208 521
rect 1174 419 1208 453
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
rect 247 611 277 637
rect 333 611 363 637
rect 419 611 449 637
rect 505 611 535 637
rect 617 611 647 637
rect 703 611 733 637
rect 789 611 819 637
rect 875 611 905 637
rect 961 611 991 637
rect 1047 611 1077 637
rect 1133 611 1163 637
rect 247 337 277 375
rect 207 321 277 337
rect 207 287 217 321
rect 251 319 277 321
rect 333 319 363 375
rect 419 319 449 375
rect 505 319 535 375
rect 617 337 647 397
rect 251 289 535 319
rect 251 287 277 289
rect 207 271 277 287
rect 247 176 277 271
rect 333 176 363 289
rect 419 176 449 289
rect 505 176 535 289
rect 577 321 647 337
rect 577 287 587 321
rect 621 319 647 321
rect 703 319 733 397
rect 789 319 819 397
rect 875 319 905 397
rect 961 319 991 397
rect 1047 319 1077 397
rect 1133 319 1163 397
rect 621 289 1249 319
rect 621 287 647 289
rect 577 271 647 287
rect 617 176 647 271
rect 703 176 733 289
rect 789 176 819 289
rect 875 176 905 289
rect 961 176 991 289
rect 1047 176 1077 289
rect 1133 176 1163 289
rect 1219 176 1249 289
rect 247 29 277 55
rect 333 29 363 55
rect 419 29 449 55
rect 505 29 535 55
rect 617 29 647 55
rect 703 29 733 55
rect 789 29 819 55
rect 875 29 905 55
rect 961 29 991 55
rect 1047 29 1077 55
rect 1133 29 1163 55
rect 1219 29 1249 55
<< polycont >>
rect 217 287 251 321
rect 587 287 621 321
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
rect 1313 649 1344 683
rect 101 516 135 649
rect 101 466 135 482
rect 202 584 236 649
rect 202 516 236 550
rect 202 448 236 482
rect 202 398 236 414
rect 288 578 322 594
rect 288 510 322 544
rect 288 442 322 476
rect 288 350 322 408
rect 374 584 408 649
rect 374 516 408 550
rect 374 448 408 482
rect 374 398 408 414
rect 460 578 494 594
rect 460 510 494 544
rect 460 442 494 476
rect 460 350 494 408
rect 559 589 593 649
rect 559 521 593 555
rect 559 453 593 487
rect 559 403 593 419
rect 658 589 692 605
rect 658 521 692 555
rect 658 453 692 487
rect 658 350 692 419
rect 744 589 778 649
rect 744 521 778 555
rect 744 453 778 487
rect 744 403 778 419
rect 830 589 864 605
rect 830 521 864 555
rect 830 453 864 487
rect 830 350 864 419
rect 916 589 950 649
rect 916 521 950 555
rect 916 453 950 487
rect 916 403 950 419
rect 1002 589 1036 605
rect 1002 521 1036 555
rect 1002 453 1036 487
rect 1002 350 1036 419
rect 1088 589 1122 649
rect 1088 521 1122 555
rect 1088 453 1122 487
rect 1088 403 1122 419
rect 1174 589 1208 605
rect 1174 521 1208 555
rect 1174 453 1208 487
rect 1174 350 1208 419
rect 127 321 251 350
rect 127 287 217 321
rect 127 271 251 287
rect 288 321 621 350
rect 288 287 587 321
rect 288 271 621 287
rect 658 271 1208 350
rect 101 183 135 199
rect 101 17 135 149
rect 202 132 236 148
rect 202 17 236 98
rect 288 132 322 271
rect 288 82 322 98
rect 374 132 408 148
rect 374 17 408 98
rect 460 132 494 271
rect 460 82 494 98
rect 559 132 593 148
rect 559 17 593 98
rect 658 132 692 271
rect 658 82 692 98
rect 744 132 778 148
rect 744 17 778 98
rect 830 132 864 271
rect 830 82 864 98
rect 916 132 950 148
rect 916 17 950 98
rect 1002 132 1036 271
rect 1002 82 1036 98
rect 1088 132 1122 148
rect 1088 17 1122 98
rect 1174 132 1208 271
rect 1174 82 1208 98
rect 1260 132 1294 148
rect 1260 17 1294 98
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
rect 1313 -17 1344 17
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
<< metal1 >>
rect 0 683 1344 725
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
rect 1313 649 1344 683
rect 0 607 1344 649
rect 0 17 1344 59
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
rect 1313 -17 1344 17
rect 0 -59 1344 -17
<< labels >>
rlabel locali 127 271 251 350 0 A
port 1 nsew signal input
rlabel locali 658 271 1208 350 0 Y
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
string MASKHINTS_NSDM 76 408 160 590 0 256 1344 332 0 76 76 256 160 76 1344 256 0 0 1344 76
string MASKHINTS_PSDM 0 590 1344 666 0 408 76 590 160 408 1344 590 0 332 1344 408 76 76 160 256
<< end >>
