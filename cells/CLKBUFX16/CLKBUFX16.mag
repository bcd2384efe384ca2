magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 244 1920 666
<< nmos >>
rect 189 47 219 168
rect 275 47 305 168
rect 387 47 417 168
rect 499 47 529 168
rect 585 47 615 168
rect 671 47 701 168
rect 757 47 787 168
rect 843 47 873 168
rect 929 47 959 168
rect 1015 47 1045 168
rect 1101 47 1131 168
rect 1187 47 1217 168
rect 1273 47 1303 168
rect 1359 47 1389 168
rect 1445 47 1475 168
rect 1531 47 1561 168
rect 1617 47 1647 168
rect 1703 47 1733 168
rect 1789 47 1819 168
<< pmos >>
rect 189 287 219 619
rect 275 287 305 619
rect 387 287 417 619
rect 499 293 529 619
rect 585 293 615 619
rect 671 293 701 619
rect 757 293 787 619
rect 843 293 873 619
rect 929 293 959 619
rect 1015 293 1045 619
rect 1101 293 1131 619
rect 1187 293 1217 619
rect 1273 293 1303 619
rect 1359 293 1389 619
rect 1445 293 1475 619
rect 1531 293 1561 619
rect 1617 293 1647 619
<< ndiff >>
rect 136 116 189 168
rect 136 82 144 116
rect 178 82 189 116
rect 136 47 189 82
rect 219 124 275 168
rect 219 90 230 124
rect 264 90 275 124
rect 219 47 275 90
rect 305 116 387 168
rect 305 82 329 116
rect 363 82 387 116
rect 305 47 387 82
rect 417 116 499 168
rect 417 82 441 116
rect 475 82 499 116
rect 417 47 499 82
rect 529 124 585 168
rect 529 90 540 124
rect 574 90 585 124
rect 529 47 585 90
rect 615 116 671 168
rect 615 82 626 116
rect 660 82 671 116
rect 615 47 671 82
rect 701 124 757 168
rect 701 90 712 124
rect 746 90 757 124
rect 701 47 757 90
rect 787 116 843 168
rect 787 82 798 116
rect 832 82 843 116
rect 787 47 843 82
rect 873 124 929 168
rect 873 90 884 124
rect 918 90 929 124
rect 873 47 929 90
rect 959 116 1015 168
rect 959 82 970 116
rect 1004 82 1015 116
rect 959 47 1015 82
rect 1045 124 1101 168
rect 1045 90 1056 124
rect 1090 90 1101 124
rect 1045 47 1101 90
rect 1131 116 1187 168
rect 1131 82 1142 116
rect 1176 82 1187 116
rect 1131 47 1187 82
rect 1217 124 1273 168
rect 1217 90 1228 124
rect 1262 90 1273 124
rect 1217 47 1273 90
rect 1303 116 1359 168
rect 1303 82 1314 116
rect 1348 82 1359 116
rect 1303 47 1359 82
rect 1389 124 1445 168
rect 1389 90 1400 124
rect 1434 90 1445 124
rect 1389 47 1445 90
rect 1475 116 1531 168
rect 1475 82 1486 116
rect 1520 82 1531 116
rect 1475 47 1531 82
rect 1561 124 1617 168
rect 1561 90 1572 124
rect 1606 90 1617 124
rect 1561 47 1617 90
rect 1647 116 1703 168
rect 1647 82 1658 116
rect 1692 82 1703 116
rect 1647 47 1703 82
rect 1733 124 1789 168
rect 1733 90 1744 124
rect 1778 90 1789 124
rect 1733 47 1789 90
rect 1819 116 1872 168
rect 1819 82 1830 116
rect 1864 82 1872 116
rect 1819 47 1872 82
<< pdiff >>
rect 136 585 189 619
rect 136 551 144 585
rect 178 551 189 585
rect 136 517 189 551
rect 136 483 144 517
rect 178 483 189 517
rect 136 449 189 483
rect 136 415 144 449
rect 178 415 189 449
rect 136 381 189 415
rect 136 347 144 381
rect 178 347 189 381
rect 136 287 189 347
rect 219 606 275 619
rect 219 572 230 606
rect 264 572 275 606
rect 219 538 275 572
rect 219 504 230 538
rect 264 504 275 538
rect 219 470 275 504
rect 219 436 230 470
rect 264 436 275 470
rect 219 402 275 436
rect 219 368 230 402
rect 264 368 275 402
rect 219 334 275 368
rect 219 300 230 334
rect 264 300 275 334
rect 219 287 275 300
rect 305 585 387 619
rect 305 551 329 585
rect 363 551 387 585
rect 305 517 387 551
rect 305 483 329 517
rect 363 483 387 517
rect 305 449 387 483
rect 305 415 329 449
rect 363 415 387 449
rect 305 381 387 415
rect 305 347 329 381
rect 363 347 387 381
rect 305 287 387 347
rect 417 585 499 619
rect 417 551 441 585
rect 475 551 499 585
rect 417 517 499 551
rect 417 483 441 517
rect 475 483 499 517
rect 417 449 499 483
rect 417 415 441 449
rect 475 415 499 449
rect 417 381 499 415
rect 417 347 441 381
rect 475 347 499 381
rect 417 293 499 347
rect 529 575 585 619
rect 529 541 540 575
rect 574 541 585 575
rect 529 507 585 541
rect 529 473 540 507
rect 574 473 585 507
rect 529 439 585 473
rect 529 405 540 439
rect 574 405 585 439
rect 529 371 585 405
rect 529 337 540 371
rect 574 337 585 371
rect 529 293 585 337
rect 615 585 671 619
rect 615 551 626 585
rect 660 551 671 585
rect 615 517 671 551
rect 615 483 626 517
rect 660 483 671 517
rect 615 449 671 483
rect 615 415 626 449
rect 660 415 671 449
rect 615 381 671 415
rect 615 347 626 381
rect 660 347 671 381
rect 615 293 671 347
rect 701 575 757 619
rect 701 541 712 575
rect 746 541 757 575
rect 701 507 757 541
rect 701 473 712 507
rect 746 473 757 507
rect 701 439 757 473
rect 701 405 712 439
rect 746 405 757 439
rect 701 371 757 405
rect 701 337 712 371
rect 746 337 757 371
rect 701 293 757 337
rect 787 585 843 619
rect 787 551 798 585
rect 832 551 843 585
rect 787 517 843 551
rect 787 483 798 517
rect 832 483 843 517
rect 787 449 843 483
rect 787 415 798 449
rect 832 415 843 449
rect 787 381 843 415
rect 787 347 798 381
rect 832 347 843 381
rect 787 293 843 347
rect 873 575 929 619
rect 873 541 884 575
rect 918 541 929 575
rect 873 507 929 541
rect 873 473 884 507
rect 918 473 929 507
rect 873 439 929 473
rect 873 405 884 439
rect 918 405 929 439
rect 873 371 929 405
rect 873 337 884 371
rect 918 337 929 371
rect 873 293 929 337
rect 959 585 1015 619
rect 959 551 970 585
rect 1004 551 1015 585
rect 959 517 1015 551
rect 959 483 970 517
rect 1004 483 1015 517
rect 959 449 1015 483
rect 959 415 970 449
rect 1004 415 1015 449
rect 959 381 1015 415
rect 959 347 970 381
rect 1004 347 1015 381
rect 959 293 1015 347
rect 1045 575 1101 619
rect 1045 541 1056 575
rect 1090 541 1101 575
rect 1045 507 1101 541
rect 1045 473 1056 507
rect 1090 473 1101 507
rect 1045 439 1101 473
rect 1045 405 1056 439
rect 1090 405 1101 439
rect 1045 371 1101 405
rect 1045 337 1056 371
rect 1090 337 1101 371
rect 1045 293 1101 337
rect 1131 585 1187 619
rect 1131 551 1142 585
rect 1176 551 1187 585
rect 1131 517 1187 551
rect 1131 483 1142 517
rect 1176 483 1187 517
rect 1131 449 1187 483
rect 1131 415 1142 449
rect 1176 415 1187 449
rect 1131 381 1187 415
rect 1131 347 1142 381
rect 1176 347 1187 381
rect 1131 293 1187 347
rect 1217 575 1273 619
rect 1217 541 1228 575
rect 1262 541 1273 575
rect 1217 507 1273 541
rect 1217 473 1228 507
rect 1262 473 1273 507
rect 1217 439 1273 473
rect 1217 405 1228 439
rect 1262 405 1273 439
rect 1217 371 1273 405
rect 1217 337 1228 371
rect 1262 337 1273 371
rect 1217 293 1273 337
rect 1303 585 1359 619
rect 1303 551 1314 585
rect 1348 551 1359 585
rect 1303 517 1359 551
rect 1303 483 1314 517
rect 1348 483 1359 517
rect 1303 449 1359 483
rect 1303 415 1314 449
rect 1348 415 1359 449
rect 1303 381 1359 415
rect 1303 347 1314 381
rect 1348 347 1359 381
rect 1303 293 1359 347
rect 1389 575 1445 619
rect 1389 541 1400 575
rect 1434 541 1445 575
rect 1389 507 1445 541
rect 1389 473 1400 507
rect 1434 473 1445 507
rect 1389 439 1445 473
rect 1389 405 1400 439
rect 1434 405 1445 439
rect 1389 371 1445 405
rect 1389 337 1400 371
rect 1434 337 1445 371
rect 1389 293 1445 337
rect 1475 585 1531 619
rect 1475 551 1486 585
rect 1520 551 1531 585
rect 1475 517 1531 551
rect 1475 483 1486 517
rect 1520 483 1531 517
rect 1475 449 1531 483
rect 1475 415 1486 449
rect 1520 415 1531 449
rect 1475 381 1531 415
rect 1475 347 1486 381
rect 1520 347 1531 381
rect 1475 293 1531 347
rect 1561 575 1617 619
rect 1561 541 1572 575
rect 1606 541 1617 575
rect 1561 507 1617 541
rect 1561 473 1572 507
rect 1606 473 1617 507
rect 1561 439 1617 473
rect 1561 405 1572 439
rect 1606 405 1617 439
rect 1561 371 1617 405
rect 1561 337 1572 371
rect 1606 337 1617 371
rect 1561 293 1617 337
rect 1647 585 1700 619
rect 1647 551 1658 585
rect 1692 551 1700 585
rect 1647 517 1700 551
rect 1647 483 1658 517
rect 1692 483 1700 517
rect 1647 449 1700 483
rect 1647 415 1658 449
rect 1692 415 1700 449
rect 1647 381 1700 415
rect 1647 347 1658 381
rect 1692 347 1700 381
rect 1647 293 1700 347
rect 417 287 470 293
<< ndiffc >>
rect 144 82 178 116
rect 230 90 264 124
rect 329 82 363 116
rect 441 82 475 116
rect 540 90 574 124
rect 626 82 660 116
rect 712 90 746 124
rect 798 82 832 116
rect 884 90 918 124
rect 970 82 1004 116
rect 1056 90 1090 124
rect 1142 82 1176 116
rect 1228 90 1262 124
rect 1314 82 1348 116
rect 1400 90 1434 124
rect 1486 82 1520 116
rect 1572 90 1606 124
rect 1658 82 1692 116
rect 1744 90 1778 124
rect 1830 82 1864 116
<< pdiffc >>
rect 144 551 178 585
rect 144 483 178 517
rect 144 415 178 449
rect 144 347 178 381
rect 230 572 264 606
rect 230 504 264 538
rect 230 436 264 470
rect 230 368 264 402
rect 230 300 264 334
rect 329 551 363 585
rect 329 483 363 517
rect 329 415 363 449
rect 329 347 363 381
rect 441 551 475 585
rect 441 483 475 517
rect 441 415 475 449
rect 441 347 475 381
rect 540 541 574 575
rect 540 473 574 507
rect 540 405 574 439
rect 540 337 574 371
rect 626 551 660 585
rect 626 483 660 517
rect 626 415 660 449
rect 626 347 660 381
rect 712 541 746 575
rect 712 473 746 507
rect 712 405 746 439
rect 712 337 746 371
rect 798 551 832 585
rect 798 483 832 517
rect 798 415 832 449
rect 798 347 832 381
rect 884 541 918 575
rect 884 473 918 507
rect 884 405 918 439
rect 884 337 918 371
rect 970 551 1004 585
rect 970 483 1004 517
rect 970 415 1004 449
rect 970 347 1004 381
rect 1056 541 1090 575
rect 1056 473 1090 507
rect 1056 405 1090 439
rect 1056 337 1090 371
rect 1142 551 1176 585
rect 1142 483 1176 517
rect 1142 415 1176 449
rect 1142 347 1176 381
rect 1228 541 1262 575
rect 1228 473 1262 507
rect 1228 405 1262 439
rect 1228 337 1262 371
rect 1314 551 1348 585
rect 1314 483 1348 517
rect 1314 415 1348 449
rect 1314 347 1348 381
rect 1400 541 1434 575
rect 1400 473 1434 507
rect 1400 405 1434 439
rect 1400 337 1434 371
rect 1486 551 1520 585
rect 1486 483 1520 517
rect 1486 415 1520 449
rect 1486 347 1520 381
rect 1572 541 1606 575
rect 1572 473 1606 507
rect 1572 405 1606 439
rect 1572 337 1606 371
rect 1658 551 1692 585
rect 1658 483 1692 517
rect 1658 415 1692 449
rect 1658 347 1692 381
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
rect 189 619 219 645
rect 275 619 305 645
rect 387 619 417 645
rect 499 619 529 645
rect 585 619 615 645
rect 671 619 701 645
rect 757 619 787 645
rect 843 619 873 645
rect 929 619 959 645
rect 1015 619 1045 645
rect 1101 619 1131 645
rect 1187 619 1217 645
rect 1273 619 1303 645
rect 1359 619 1389 645
rect 1445 619 1475 645
rect 1531 619 1561 645
rect 1617 619 1647 645
rect 189 256 219 287
rect 149 240 219 256
rect 149 206 159 240
rect 193 238 219 240
rect 275 238 305 287
rect 387 256 417 287
rect 499 256 529 293
rect 193 208 305 238
rect 193 206 219 208
rect 149 190 219 206
rect 189 168 219 190
rect 275 168 305 208
rect 347 240 417 256
rect 347 206 357 240
rect 391 206 417 240
rect 347 190 417 206
rect 459 240 529 256
rect 459 206 469 240
rect 503 238 529 240
rect 585 238 615 293
rect 671 238 701 293
rect 757 238 787 293
rect 843 238 873 293
rect 929 238 959 293
rect 1015 238 1045 293
rect 1101 238 1131 293
rect 1187 238 1217 293
rect 1273 238 1303 293
rect 1359 238 1389 293
rect 1445 238 1475 293
rect 1531 238 1561 293
rect 1617 238 1647 293
rect 503 208 1819 238
rect 503 206 529 208
rect 459 190 529 206
rect 387 168 417 190
rect 499 168 529 190
rect 585 168 615 208
rect 671 168 701 208
rect 757 168 787 208
rect 843 168 873 208
rect 929 168 959 208
rect 1015 168 1045 208
rect 1101 168 1131 208
rect 1187 168 1217 208
rect 1273 168 1303 208
rect 1359 168 1389 208
rect 1445 168 1475 208
rect 1531 168 1561 208
rect 1617 168 1647 208
rect 1703 168 1733 208
rect 1789 168 1819 208
rect 189 21 219 47
rect 275 21 305 47
rect 387 21 417 47
rect 499 21 529 47
rect 585 21 615 47
rect 671 21 701 47
rect 757 21 787 47
rect 843 21 873 47
rect 929 21 959 47
rect 1015 21 1045 47
rect 1101 21 1131 47
rect 1187 21 1217 47
rect 1273 21 1303 47
rect 1359 21 1389 47
rect 1445 21 1475 47
rect 1531 21 1561 47
rect 1617 21 1647 47
rect 1703 21 1733 47
rect 1789 21 1819 47
<< polycont >>
rect 159 206 193 240
rect 357 206 391 240
rect 469 206 503 240
<< locali >>
rect 36 647 70 649
rect 36 515 70 613
rect 36 447 70 481
rect 36 397 70 413
rect 144 647 178 649
rect 329 647 363 649
rect 144 585 178 613
rect 144 517 178 551
rect 144 449 178 483
rect 144 381 178 415
rect 144 331 178 347
rect 230 606 264 622
rect 230 538 264 572
rect 230 470 264 504
rect 230 402 264 436
rect 230 334 264 368
rect 329 585 363 613
rect 329 517 363 551
rect 329 449 363 483
rect 329 381 363 415
rect 329 331 363 347
rect 441 647 475 649
rect 441 585 475 613
rect 626 647 660 649
rect 441 517 475 551
rect 441 449 475 483
rect 441 381 475 415
rect 441 331 475 347
rect 540 575 574 591
rect 540 507 574 541
rect 540 439 574 473
rect 540 371 574 405
rect 230 276 264 300
rect 540 276 574 337
rect 626 585 660 613
rect 798 647 832 649
rect 626 517 660 551
rect 626 449 660 483
rect 626 381 660 415
rect 626 331 660 347
rect 712 575 746 591
rect 712 507 746 541
rect 712 439 746 473
rect 712 371 746 405
rect 712 276 746 337
rect 798 585 832 613
rect 970 647 1004 649
rect 798 517 832 551
rect 798 449 832 483
rect 798 381 832 415
rect 798 331 832 347
rect 884 575 918 591
rect 884 507 918 541
rect 884 439 918 473
rect 884 371 918 405
rect 884 276 918 337
rect 970 585 1004 613
rect 1142 647 1176 649
rect 970 517 1004 551
rect 970 449 1004 483
rect 970 381 1004 415
rect 970 331 1004 347
rect 1056 575 1090 591
rect 1056 507 1090 541
rect 1056 439 1090 473
rect 1056 371 1090 405
rect 1056 276 1090 337
rect 1142 585 1176 613
rect 1314 647 1348 649
rect 1142 517 1176 551
rect 1142 449 1176 483
rect 1142 381 1176 415
rect 1142 331 1176 347
rect 1228 575 1262 591
rect 1228 507 1262 541
rect 1228 439 1262 473
rect 1228 371 1262 405
rect 1228 276 1262 337
rect 1314 585 1348 613
rect 1486 647 1520 649
rect 1314 517 1348 551
rect 1314 449 1348 483
rect 1314 381 1348 415
rect 1314 331 1348 347
rect 1400 575 1434 591
rect 1400 507 1434 541
rect 1400 439 1434 473
rect 1400 371 1434 405
rect 1400 276 1434 337
rect 1486 585 1520 613
rect 1658 647 1692 649
rect 1486 517 1520 551
rect 1486 449 1520 483
rect 1486 381 1520 415
rect 1486 331 1520 347
rect 1572 575 1606 591
rect 1572 507 1606 541
rect 1572 439 1606 473
rect 1572 371 1606 405
rect 1572 276 1606 337
rect 1658 585 1692 613
rect 1658 517 1692 551
rect 1658 449 1692 483
rect 1658 381 1692 415
rect 1658 331 1692 347
rect 127 240 193 276
rect 127 206 159 240
rect 127 190 193 206
rect 230 240 503 276
rect 230 206 357 240
rect 391 206 469 240
rect 230 190 503 206
rect 540 190 1778 276
rect 27 160 61 176
rect 27 53 61 126
rect 27 17 61 19
rect 144 116 178 132
rect 144 53 178 82
rect 230 124 264 190
rect 230 74 264 90
rect 329 116 363 132
rect 144 17 178 19
rect 329 53 363 82
rect 329 17 363 19
rect 441 116 475 132
rect 441 53 475 82
rect 540 124 574 190
rect 540 74 574 90
rect 626 116 660 132
rect 441 17 475 19
rect 626 53 660 82
rect 712 124 746 190
rect 712 74 746 90
rect 798 116 832 132
rect 626 17 660 19
rect 798 53 832 82
rect 884 124 918 190
rect 884 74 918 90
rect 970 116 1004 132
rect 798 17 832 19
rect 970 53 1004 82
rect 1056 124 1090 190
rect 1056 74 1090 90
rect 1142 116 1176 132
rect 970 17 1004 19
rect 1142 53 1176 82
rect 1228 124 1262 190
rect 1228 74 1262 90
rect 1314 116 1348 132
rect 1142 17 1176 19
rect 1314 53 1348 82
rect 1400 124 1434 190
rect 1400 74 1434 90
rect 1486 116 1520 132
rect 1314 17 1348 19
rect 1486 53 1520 82
rect 1572 124 1606 190
rect 1572 74 1606 90
rect 1658 116 1692 132
rect 1486 17 1520 19
rect 1658 53 1692 82
rect 1744 124 1778 190
rect 1744 74 1778 90
rect 1830 116 1864 132
rect 1658 17 1692 19
rect 1830 53 1864 82
rect 1830 17 1864 19
<< viali >>
rect 36 613 70 647
rect 144 613 178 647
rect 329 613 363 647
rect 441 613 475 647
rect 626 613 660 647
rect 798 613 832 647
rect 970 613 1004 647
rect 1142 613 1176 647
rect 1314 613 1348 647
rect 1486 613 1520 647
rect 1658 613 1692 647
rect 27 19 61 53
rect 144 19 178 53
rect 329 19 363 53
rect 441 19 475 53
rect 626 19 660 53
rect 798 19 832 53
rect 970 19 1004 53
rect 1142 19 1176 53
rect 1314 19 1348 53
rect 1486 19 1520 53
rect 1658 19 1692 53
rect 1830 19 1864 53
<< metal1 >>
rect 0 647 1920 725
rect 0 613 36 647
rect 70 613 144 647
rect 178 613 329 647
rect 363 613 441 647
rect 475 613 626 647
rect 660 613 798 647
rect 832 613 970 647
rect 1004 613 1142 647
rect 1176 613 1314 647
rect 1348 613 1486 647
rect 1520 613 1658 647
rect 1692 613 1920 647
rect 0 607 1920 613
rect 0 53 1920 59
rect 0 19 27 53
rect 61 19 144 53
rect 178 19 329 53
rect 363 19 441 53
rect 475 19 626 53
rect 660 19 798 53
rect 832 19 970 53
rect 1004 19 1142 53
rect 1176 19 1314 53
rect 1348 19 1486 53
rect 1520 19 1658 53
rect 1692 19 1830 53
rect 1864 19 1920 53
rect 0 -59 1920 19
<< labels >>
rlabel locali 127 190 193 276 0 A
port 1 nsew signal input
rlabel locali 540 190 1778 276 0 Y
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
string MASKHINTS_NSDM 0 338 95 590 95 76 1920 262 0 0 1920 76
string MASKHINTS_PSDM 0 590 1920 666 95 338 1920 590 0 262 1920 338 0 76 95 262
<< end >>
