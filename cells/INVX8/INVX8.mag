magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 244 960 666
<< nmos >>
rect 208 47 238 168
rect 294 47 324 168
rect 380 47 410 168
rect 466 47 496 168
rect 552 47 582 168
rect 638 47 668 168
rect 724 47 754 168
rect 810 47 840 168
<< pmos >>
rect 208 287 238 619
rect 294 287 324 619
rect 380 287 410 619
rect 466 287 496 619
rect 552 287 582 619
rect 638 287 668 619
rect 724 287 754 619
rect 810 287 840 619
<< ndiff >>
rect 155 116 208 168
rect 155 82 163 116
rect 197 82 208 116
rect 155 47 208 82
rect 238 124 294 168
rect 238 90 249 124
rect 283 90 294 124
rect 238 47 294 90
rect 324 116 380 168
rect 324 82 335 116
rect 369 82 380 116
rect 324 47 380 82
rect 410 124 466 168
rect 410 90 421 124
rect 455 90 466 124
rect 410 47 466 90
rect 496 116 552 168
rect 496 82 507 116
rect 541 82 552 116
rect 496 47 552 82
rect 582 124 638 168
rect 582 90 593 124
rect 627 90 638 124
rect 582 47 638 90
rect 668 116 724 168
rect 668 82 679 116
rect 713 82 724 116
rect 668 47 724 82
rect 754 124 810 168
rect 754 90 765 124
rect 799 90 810 124
rect 754 47 810 90
rect 840 116 893 168
rect 840 82 851 116
rect 885 82 893 116
rect 840 47 893 82
<< pdiff >>
rect 155 585 208 619
rect 155 551 163 585
rect 197 551 208 585
rect 155 517 208 551
rect 155 483 163 517
rect 197 483 208 517
rect 155 449 208 483
rect 155 415 163 449
rect 197 415 208 449
rect 155 381 208 415
rect 155 347 163 381
rect 197 347 208 381
rect 155 287 208 347
rect 238 606 294 619
rect 238 572 249 606
rect 283 572 294 606
rect 238 538 294 572
rect 238 504 249 538
rect 283 504 294 538
rect 238 470 294 504
rect 238 436 249 470
rect 283 436 294 470
rect 238 402 294 436
rect 238 368 249 402
rect 283 368 294 402
rect 238 334 294 368
rect 238 300 249 334
rect 283 300 294 334
rect 238 287 294 300
rect 324 585 380 619
rect 324 551 335 585
rect 369 551 380 585
rect 324 517 380 551
rect 324 483 335 517
rect 369 483 380 517
rect 324 449 380 483
rect 324 415 335 449
rect 369 415 380 449
rect 324 381 380 415
rect 324 347 335 381
rect 369 347 380 381
rect 324 287 380 347
rect 410 606 466 619
rect 410 572 421 606
rect 455 572 466 606
rect 410 538 466 572
rect 410 504 421 538
rect 455 504 466 538
rect 410 470 466 504
rect 410 436 421 470
rect 455 436 466 470
rect 410 402 466 436
rect 410 368 421 402
rect 455 368 466 402
rect 410 334 466 368
rect 410 300 421 334
rect 455 300 466 334
rect 410 287 466 300
rect 496 585 552 619
rect 496 551 507 585
rect 541 551 552 585
rect 496 517 552 551
rect 496 483 507 517
rect 541 483 552 517
rect 496 449 552 483
rect 496 415 507 449
rect 541 415 552 449
rect 496 381 552 415
rect 496 347 507 381
rect 541 347 552 381
rect 496 287 552 347
rect 582 606 638 619
rect 582 572 593 606
rect 627 572 638 606
rect 582 538 638 572
rect 582 504 593 538
rect 627 504 638 538
rect 582 470 638 504
rect 582 436 593 470
rect 627 436 638 470
rect 582 402 638 436
rect 582 368 593 402
rect 627 368 638 402
rect 582 334 638 368
rect 582 300 593 334
rect 627 300 638 334
rect 582 287 638 300
rect 668 585 724 619
rect 668 551 679 585
rect 713 551 724 585
rect 668 517 724 551
rect 668 483 679 517
rect 713 483 724 517
rect 668 449 724 483
rect 668 415 679 449
rect 713 415 724 449
rect 668 381 724 415
rect 668 347 679 381
rect 713 347 724 381
rect 668 287 724 347
rect 754 606 810 619
rect 754 572 765 606
rect 799 572 810 606
rect 754 538 810 572
rect 754 504 765 538
rect 799 504 810 538
rect 754 470 810 504
rect 754 436 765 470
rect 799 436 810 470
rect 754 402 810 436
rect 754 368 765 402
rect 799 368 810 402
rect 754 334 810 368
rect 754 300 765 334
rect 799 300 810 334
rect 754 287 810 300
rect 840 585 893 619
rect 840 551 851 585
rect 885 551 893 585
rect 840 517 893 551
rect 840 483 851 517
rect 885 483 893 517
rect 840 449 893 483
rect 840 415 851 449
rect 885 415 893 449
rect 840 381 893 415
rect 840 347 851 381
rect 885 347 893 381
rect 840 287 893 347
<< ndiffc >>
rect 163 82 197 116
rect 249 90 283 124
rect 335 82 369 116
rect 421 90 455 124
rect 507 82 541 116
rect 593 90 627 124
rect 679 82 713 116
rect 765 90 799 124
rect 851 82 885 116
<< pdiffc >>
rect 163 551 197 585
rect 163 483 197 517
rect 163 415 197 449
rect 163 347 197 381
rect 249 572 283 606
rect 249 504 283 538
rect 249 436 283 470
rect 249 368 283 402
rect 249 300 283 334
rect 335 551 369 585
rect 335 483 369 517
rect 335 415 369 449
rect 335 347 369 381
rect 421 572 455 606
rect 421 504 455 538
rect 421 436 455 470
rect 421 368 455 402
rect 421 300 455 334
rect 507 551 541 585
rect 507 483 541 517
rect 507 415 541 449
rect 507 347 541 381
rect 593 572 627 606
rect 593 504 627 538
rect 593 436 627 470
rect 593 368 627 402
rect 593 300 627 334
rect 679 551 713 585
rect 679 483 713 517
rect 679 415 713 449
rect 679 347 713 381
rect 765 572 799 606
rect 765 504 799 538
rect 765 436 799 470
rect 765 368 799 402
rect 765 300 799 334
rect 851 551 885 585
rect 851 483 885 517
rect 851 415 885 449
rect 851 347 885 381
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
rect 208 619 238 645
rect 294 619 324 645
rect 380 619 410 645
rect 466 619 496 645
rect 552 619 582 645
rect 638 619 668 645
rect 724 619 754 645
rect 810 619 840 645
rect 208 256 238 287
rect 168 240 238 256
rect 168 206 178 240
rect 212 238 238 240
rect 294 238 324 287
rect 380 238 410 287
rect 466 238 496 287
rect 552 238 582 287
rect 638 238 668 287
rect 724 238 754 287
rect 810 238 840 287
rect 212 208 840 238
rect 212 206 238 208
rect 168 190 238 206
rect 208 168 238 190
rect 294 168 324 208
rect 380 168 410 208
rect 466 168 496 208
rect 552 168 582 208
rect 638 168 668 208
rect 724 168 754 208
rect 810 168 840 208
rect 208 21 238 47
rect 294 21 324 47
rect 380 21 410 47
rect 466 21 496 47
rect 552 21 582 47
rect 638 21 668 47
rect 724 21 754 47
rect 810 21 840 47
<< polycont >>
rect 178 206 212 240
<< locali >>
rect 36 647 70 649
rect 36 515 70 613
rect 36 447 70 481
rect 36 397 70 413
rect 163 647 197 649
rect 335 647 369 649
rect 163 585 197 613
rect 163 517 197 551
rect 163 449 197 483
rect 163 381 197 415
rect 163 331 197 347
rect 249 606 283 622
rect 249 538 283 572
rect 249 470 283 504
rect 249 402 283 436
rect 249 334 283 368
rect 507 647 541 649
rect 335 585 369 613
rect 335 517 369 551
rect 335 449 369 483
rect 335 381 369 415
rect 335 331 369 347
rect 421 606 455 622
rect 421 538 455 572
rect 421 470 455 504
rect 421 402 455 436
rect 421 334 455 368
rect 249 276 283 300
rect 679 647 713 649
rect 507 585 541 613
rect 507 517 541 551
rect 507 449 541 483
rect 507 381 541 415
rect 507 331 541 347
rect 593 606 627 622
rect 593 538 627 572
rect 593 470 627 504
rect 593 402 627 436
rect 593 334 627 368
rect 421 276 455 300
rect 851 647 885 649
rect 679 585 713 613
rect 679 517 713 551
rect 679 449 713 483
rect 679 381 713 415
rect 679 331 713 347
rect 765 606 799 622
rect 765 538 799 572
rect 765 470 799 504
rect 765 402 799 436
rect 765 334 799 368
rect 593 276 627 300
rect 851 585 885 613
rect 851 517 885 551
rect 851 449 885 483
rect 851 381 885 415
rect 851 331 885 347
rect 765 276 799 300
rect 127 240 212 276
rect 127 206 178 240
rect 127 190 212 206
rect 249 190 799 276
rect 27 160 61 176
rect 27 53 61 126
rect 27 17 61 19
rect 163 116 197 132
rect 163 53 197 82
rect 249 124 283 190
rect 249 74 283 90
rect 335 116 369 132
rect 163 17 197 19
rect 335 53 369 82
rect 421 124 455 190
rect 421 74 455 90
rect 507 116 541 132
rect 335 17 369 19
rect 507 53 541 82
rect 593 124 627 190
rect 593 74 627 90
rect 679 116 713 132
rect 507 17 541 19
rect 679 53 713 82
rect 765 124 799 190
rect 765 74 799 90
rect 851 116 885 132
rect 679 17 713 19
rect 851 53 885 82
rect 851 17 885 19
<< viali >>
rect 36 613 70 647
rect 163 613 197 647
rect 335 613 369 647
rect 507 613 541 647
rect 679 613 713 647
rect 851 613 885 647
rect 27 19 61 53
rect 163 19 197 53
rect 335 19 369 53
rect 507 19 541 53
rect 679 19 713 53
rect 851 19 885 53
<< metal1 >>
rect 0 647 960 725
rect 0 613 36 647
rect 70 613 163 647
rect 197 613 335 647
rect 369 613 507 647
rect 541 613 679 647
rect 713 613 851 647
rect 885 613 960 647
rect 0 607 960 613
rect 0 53 960 59
rect 0 19 27 53
rect 61 19 163 53
rect 197 19 335 53
rect 369 19 507 53
rect 541 19 679 53
rect 713 19 851 53
rect 885 19 960 53
rect 0 -59 960 19
<< labels >>
rlabel locali 127 190 212 276 0 A
port 1 nsew signal input
rlabel locali 249 190 799 276 0 Y
port 2 nsew signal output
rlabel metal1 0 607 960 725 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -59 960 59 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 960 666
string LEFclass CORE
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 338 95 590 95 76 960 262 0 0 960 76
string MASKHINTS_PSDM 0 590 960 666 95 338 960 590 0 262 960 338 0 76 95 262
<< end >>
