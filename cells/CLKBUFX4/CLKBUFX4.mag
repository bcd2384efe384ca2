magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 244 1248 666
<< nmos >>
rect 201 47 231 168
rect 391 47 421 156
rect 477 47 507 156
rect 563 47 593 156
rect 649 47 679 156
rect 735 47 765 156
rect 847 47 877 168
rect 933 47 963 168
rect 1019 47 1049 168
rect 1105 47 1135 168
<< pmos >>
rect 201 287 231 619
rect 391 321 421 619
rect 477 321 507 619
rect 563 321 593 619
rect 649 321 679 619
rect 735 321 765 619
rect 847 333 877 619
rect 933 333 963 619
rect 1019 333 1049 619
rect 1105 333 1135 619
<< ndiff >>
rect 148 116 201 168
rect 148 82 156 116
rect 190 82 201 116
rect 148 47 201 82
rect 231 124 284 168
rect 794 156 847 168
rect 231 90 242 124
rect 276 90 284 124
rect 231 47 284 90
rect 338 116 391 156
rect 338 82 346 116
rect 380 82 391 116
rect 338 47 391 82
rect 421 116 477 156
rect 421 82 432 116
rect 466 82 477 116
rect 421 47 477 82
rect 507 116 563 156
rect 507 82 518 116
rect 552 82 563 116
rect 507 47 563 82
rect 593 116 649 156
rect 593 82 604 116
rect 638 82 649 116
rect 593 47 649 82
rect 679 116 735 156
rect 679 82 690 116
rect 724 82 735 116
rect 679 47 735 82
rect 765 116 847 156
rect 765 82 789 116
rect 823 82 847 116
rect 765 47 847 82
rect 877 124 933 168
rect 877 90 888 124
rect 922 90 933 124
rect 877 47 933 90
rect 963 116 1019 168
rect 963 82 974 116
rect 1008 82 1019 116
rect 963 47 1019 82
rect 1049 124 1105 168
rect 1049 90 1060 124
rect 1094 90 1105 124
rect 1049 47 1105 90
rect 1135 116 1188 168
rect 1135 82 1146 116
rect 1180 82 1188 116
rect 1135 47 1188 82
<< pdiff >>
rect 148 585 201 619
rect 148 551 156 585
rect 190 551 201 585
rect 148 517 201 551
rect 148 483 156 517
rect 190 483 201 517
rect 148 449 201 483
rect 148 415 156 449
rect 190 415 201 449
rect 148 381 201 415
rect 148 347 156 381
rect 190 347 201 381
rect 148 287 201 347
rect 231 606 284 619
rect 231 572 242 606
rect 276 572 284 606
rect 231 538 284 572
rect 231 504 242 538
rect 276 504 284 538
rect 231 470 284 504
rect 231 436 242 470
rect 276 436 284 470
rect 231 402 284 436
rect 231 368 242 402
rect 276 368 284 402
rect 231 334 284 368
rect 231 300 242 334
rect 276 300 284 334
rect 338 589 391 619
rect 338 555 346 589
rect 380 555 391 589
rect 338 521 391 555
rect 338 487 346 521
rect 380 487 391 521
rect 338 453 391 487
rect 338 419 346 453
rect 380 419 391 453
rect 338 385 391 419
rect 338 351 346 385
rect 380 351 391 385
rect 338 321 391 351
rect 421 589 477 619
rect 421 555 432 589
rect 466 555 477 589
rect 421 521 477 555
rect 421 487 432 521
rect 466 487 477 521
rect 421 453 477 487
rect 421 419 432 453
rect 466 419 477 453
rect 421 385 477 419
rect 421 351 432 385
rect 466 351 477 385
rect 421 321 477 351
rect 507 589 563 619
rect 507 555 518 589
rect 552 555 563 589
rect 507 521 563 555
rect 507 487 518 521
rect 552 487 563 521
rect 507 453 563 487
rect 507 419 518 453
rect 552 419 563 453
rect 507 385 563 419
rect 507 351 518 385
rect 552 351 563 385
rect 507 321 563 351
rect 593 589 649 619
rect 593 555 604 589
rect 638 555 649 589
rect 593 521 649 555
rect 593 487 604 521
rect 638 487 649 521
rect 593 453 649 487
rect 593 419 604 453
rect 638 419 649 453
rect 593 385 649 419
rect 593 351 604 385
rect 638 351 649 385
rect 593 321 649 351
rect 679 589 735 619
rect 679 555 690 589
rect 724 555 735 589
rect 679 521 735 555
rect 679 487 690 521
rect 724 487 735 521
rect 679 453 735 487
rect 679 419 690 453
rect 724 419 735 453
rect 679 385 735 419
rect 679 351 690 385
rect 724 351 735 385
rect 679 321 735 351
rect 765 595 847 619
rect 765 561 789 595
rect 823 561 847 595
rect 765 527 847 561
rect 765 493 789 527
rect 823 493 847 527
rect 765 459 847 493
rect 765 425 789 459
rect 823 425 847 459
rect 765 391 847 425
rect 765 357 789 391
rect 823 357 847 391
rect 765 333 847 357
rect 877 595 933 619
rect 877 561 888 595
rect 922 561 933 595
rect 877 527 933 561
rect 877 493 888 527
rect 922 493 933 527
rect 877 459 933 493
rect 877 425 888 459
rect 922 425 933 459
rect 877 391 933 425
rect 877 357 888 391
rect 922 357 933 391
rect 877 333 933 357
rect 963 595 1019 619
rect 963 561 974 595
rect 1008 561 1019 595
rect 963 527 1019 561
rect 963 493 974 527
rect 1008 493 1019 527
rect 963 459 1019 493
rect 963 425 974 459
rect 1008 425 1019 459
rect 963 391 1019 425
rect 963 357 974 391
rect 1008 357 1019 391
rect 963 333 1019 357
rect 1049 595 1105 619
rect 1049 561 1060 595
rect 1094 561 1105 595
rect 1049 527 1105 561
rect 1049 493 1060 527
rect 1094 493 1105 527
rect 1049 459 1105 493
rect 1049 425 1060 459
rect 1094 425 1105 459
rect 1049 391 1105 425
rect 1049 357 1060 391
rect 1094 357 1105 391
rect 1049 333 1105 357
rect 1135 595 1188 619
rect 1135 561 1146 595
rect 1180 561 1188 595
rect 1135 527 1188 561
rect 1135 493 1146 527
rect 1180 493 1188 527
rect 1135 459 1188 493
rect 1135 425 1146 459
rect 1180 425 1188 459
rect 1135 391 1188 425
rect 1135 357 1146 391
rect 1180 357 1188 391
rect 1135 333 1188 357
rect 765 321 818 333
rect 231 287 284 300
<< ndiffc >>
rect 156 82 190 116
rect 242 90 276 124
rect 346 82 380 116
rect 432 82 466 116
rect 518 82 552 116
rect 604 82 638 116
rect 690 82 724 116
rect 789 82 823 116
rect 888 90 922 124
rect 974 82 1008 116
rect 1060 90 1094 124
rect 1146 82 1180 116
<< pdiffc >>
rect 156 551 190 585
rect 156 483 190 517
rect 156 415 190 449
rect 156 347 190 381
rect 242 572 276 606
rect 242 504 276 538
rect 242 436 276 470
rect 242 368 276 402
rect 242 300 276 334
rect 346 555 380 589
rect 346 487 380 521
rect 346 419 380 453
rect 346 351 380 385
rect 432 555 466 589
rect 432 487 466 521
rect 432 419 466 453
rect 432 351 466 385
rect 518 555 552 589
rect 518 487 552 521
rect 518 419 552 453
rect 518 351 552 385
rect 604 555 638 589
rect 604 487 638 521
rect 604 419 638 453
rect 604 351 638 385
rect 690 555 724 589
rect 690 487 724 521
rect 690 419 724 453
rect 690 351 724 385
rect 789 561 823 595
rect 789 493 823 527
rect 789 425 823 459
rect 789 357 823 391
rect 888 561 922 595
rect 888 493 922 527
rect 888 425 922 459
rect 888 357 922 391
rect 974 561 1008 595
rect 974 493 1008 527
rect 974 425 1008 459
rect 974 357 1008 391
rect 1060 561 1094 595
rect 1060 493 1094 527
rect 1060 425 1094 459
rect 1060 357 1094 391
rect 1146 561 1180 595
rect 1146 493 1180 527
rect 1146 425 1180 459
rect 1146 357 1180 391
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
rect 201 619 231 645
rect 391 619 421 645
rect 477 619 507 645
rect 563 619 593 645
rect 649 619 679 645
rect 735 619 765 645
rect 847 619 877 645
rect 933 619 963 645
rect 1019 619 1049 645
rect 1105 619 1135 645
rect 201 256 231 287
rect 391 256 421 321
rect 161 240 231 256
rect 161 206 171 240
rect 205 206 231 240
rect 161 190 231 206
rect 351 240 421 256
rect 351 206 361 240
rect 395 238 421 240
rect 477 238 507 321
rect 563 238 593 321
rect 649 238 679 321
rect 735 238 765 321
rect 847 256 877 333
rect 395 208 765 238
rect 395 206 421 208
rect 351 190 421 206
rect 201 168 231 190
rect 391 156 421 190
rect 477 156 507 208
rect 563 156 593 208
rect 649 156 679 208
rect 735 156 765 208
rect 807 240 877 256
rect 807 206 817 240
rect 851 238 877 240
rect 933 238 963 333
rect 1019 238 1049 333
rect 1105 238 1135 333
rect 851 208 1135 238
rect 851 206 877 208
rect 807 190 877 206
rect 847 168 877 190
rect 933 168 963 208
rect 1019 168 1049 208
rect 1105 168 1135 208
rect 201 21 231 47
rect 391 21 421 47
rect 477 21 507 47
rect 563 21 593 47
rect 649 21 679 47
rect 735 21 765 47
rect 847 21 877 47
rect 933 21 963 47
rect 1019 21 1049 47
rect 1105 21 1135 47
<< polycont >>
rect 171 206 205 240
rect 361 206 395 240
rect 817 206 851 240
<< locali >>
rect 36 647 70 649
rect 36 515 70 613
rect 36 447 70 481
rect 36 397 70 413
rect 156 647 190 649
rect 346 647 380 649
rect 156 585 190 613
rect 156 517 190 551
rect 156 449 190 483
rect 156 381 190 415
rect 156 331 190 347
rect 242 606 276 622
rect 242 538 276 572
rect 242 470 276 504
rect 242 402 276 436
rect 242 334 276 368
rect 346 589 380 613
rect 346 521 380 555
rect 346 453 380 487
rect 346 385 380 419
rect 346 335 380 351
rect 432 647 466 649
rect 432 589 466 613
rect 432 521 466 555
rect 432 453 466 487
rect 432 385 466 419
rect 432 335 466 351
rect 518 647 552 649
rect 518 589 552 613
rect 518 521 552 555
rect 518 453 552 487
rect 518 385 552 419
rect 518 335 552 351
rect 604 647 638 649
rect 604 589 638 613
rect 604 521 638 555
rect 604 453 638 487
rect 604 385 638 419
rect 604 335 638 351
rect 690 647 724 649
rect 690 589 724 613
rect 690 521 724 555
rect 690 453 724 487
rect 690 385 724 419
rect 690 335 724 351
rect 789 647 823 649
rect 789 595 823 613
rect 974 647 1008 649
rect 789 527 823 561
rect 789 459 823 493
rect 789 391 823 425
rect 789 341 823 357
rect 888 595 922 611
rect 888 527 922 561
rect 888 459 922 493
rect 888 391 922 425
rect 242 276 276 300
rect 888 276 922 357
rect 974 595 1008 613
rect 1146 647 1180 649
rect 974 527 1008 561
rect 974 459 1008 493
rect 974 391 1008 425
rect 974 341 1008 357
rect 1060 595 1094 611
rect 1060 527 1094 561
rect 1060 459 1094 493
rect 1060 391 1094 425
rect 1060 276 1094 357
rect 1146 595 1180 613
rect 1146 527 1180 561
rect 1146 459 1180 493
rect 1146 391 1180 425
rect 1146 341 1180 357
rect 127 240 205 276
rect 127 206 171 240
rect 127 190 205 206
rect 242 240 851 276
rect 242 206 361 240
rect 395 206 817 240
rect 242 190 851 206
rect 888 190 1094 276
rect 27 160 61 176
rect 27 53 61 126
rect 27 17 61 19
rect 156 116 190 132
rect 156 53 190 82
rect 242 124 276 190
rect 242 74 276 90
rect 346 116 380 132
rect 156 17 190 19
rect 346 53 380 82
rect 346 17 380 19
rect 432 116 466 132
rect 432 53 466 82
rect 432 17 466 19
rect 518 116 552 132
rect 518 53 552 82
rect 518 17 552 19
rect 604 116 638 132
rect 604 53 638 82
rect 604 17 638 19
rect 690 116 724 132
rect 690 53 724 82
rect 690 17 724 19
rect 789 116 823 132
rect 789 53 823 82
rect 888 124 922 190
rect 888 74 922 90
rect 974 116 1008 132
rect 789 17 823 19
rect 974 53 1008 82
rect 1060 124 1094 190
rect 1060 74 1094 90
rect 1146 116 1180 132
rect 974 17 1008 19
rect 1146 53 1180 82
rect 1146 17 1180 19
<< viali >>
rect 36 613 70 647
rect 156 613 190 647
rect 346 613 380 647
rect 432 613 466 647
rect 518 613 552 647
rect 604 613 638 647
rect 690 613 724 647
rect 789 613 823 647
rect 974 613 1008 647
rect 1146 613 1180 647
rect 27 19 61 53
rect 156 19 190 53
rect 346 19 380 53
rect 432 19 466 53
rect 518 19 552 53
rect 604 19 638 53
rect 690 19 724 53
rect 789 19 823 53
rect 974 19 1008 53
rect 1146 19 1180 53
<< metal1 >>
rect 0 647 1248 725
rect 0 613 36 647
rect 70 613 156 647
rect 190 613 346 647
rect 380 613 432 647
rect 466 613 518 647
rect 552 613 604 647
rect 638 613 690 647
rect 724 613 789 647
rect 823 613 974 647
rect 1008 613 1146 647
rect 1180 613 1248 647
rect 0 607 1248 613
rect 0 53 1248 59
rect 0 19 27 53
rect 61 19 156 53
rect 190 19 346 53
rect 380 19 432 53
rect 466 19 518 53
rect 552 19 604 53
rect 638 19 690 53
rect 724 19 789 53
rect 823 19 974 53
rect 1008 19 1146 53
rect 1180 19 1248 53
rect 0 -59 1248 19
<< labels >>
rlabel locali 127 190 205 276 0 A
port 1 nsew signal input
rlabel locali 888 190 1094 276 0 Y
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
string MASKHINTS_NSDM 0 338 95 590 95 76 1248 262 0 0 1248 76
string MASKHINTS_PSDM 0 590 1248 666 95 338 1248 590 0 262 1248 338 0 76 95 262
<< end >>
