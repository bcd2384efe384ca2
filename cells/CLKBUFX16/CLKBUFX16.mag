magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 332 2400 666
<< nmos >>
rect 250 55 280 176
rect 336 55 366 176
rect 612 55 642 147
rect 724 55 754 176
rect 810 55 840 176
rect 896 55 926 176
rect 982 55 1012 176
rect 1068 55 1098 176
rect 1154 55 1184 176
rect 1240 55 1270 176
rect 1326 55 1356 176
rect 1412 55 1442 176
rect 1498 55 1528 176
rect 1584 55 1614 176
rect 1670 55 1700 176
rect 1756 55 1786 176
rect 1842 55 1872 176
rect 1928 55 1958 176
rect 2014 55 2044 176
<< pmos >>
rect 250 390 280 611
rect 336 390 366 611
rect 422 390 452 611
rect 612 368 642 611
rect 724 371 754 611
rect 810 371 840 611
rect 896 371 926 611
rect 982 371 1012 611
rect 1068 371 1098 611
rect 1154 371 1184 611
rect 1240 371 1270 611
rect 1326 371 1356 611
rect 1412 371 1442 611
rect 1498 371 1528 611
rect 1584 371 1614 611
rect 1670 371 1700 611
rect 1756 371 1786 611
rect 1842 371 1872 611
rect 1928 371 1958 611
rect 2014 371 2044 611
rect 2100 371 2130 611
rect 2186 371 2216 611
rect 2272 371 2302 611
<< ndiff >>
rect 197 132 250 176
rect 197 98 205 132
rect 239 98 250 132
rect 197 55 250 98
rect 280 132 336 176
rect 280 98 291 132
rect 325 98 336 132
rect 280 55 336 98
rect 366 132 419 176
rect 671 147 724 176
rect 366 98 377 132
rect 411 98 419 132
rect 366 55 419 98
rect 559 118 612 147
rect 559 84 567 118
rect 601 84 612 118
rect 559 55 612 84
rect 642 118 724 147
rect 642 84 666 118
rect 700 84 724 118
rect 642 55 724 84
rect 754 132 810 176
rect 754 98 765 132
rect 799 98 810 132
rect 754 55 810 98
rect 840 132 896 176
rect 840 98 851 132
rect 885 98 896 132
rect 840 55 896 98
rect 926 132 982 176
rect 926 98 937 132
rect 971 98 982 132
rect 926 55 982 98
rect 1012 132 1068 176
rect 1012 98 1023 132
rect 1057 98 1068 132
rect 1012 55 1068 98
rect 1098 132 1154 176
rect 1098 98 1109 132
rect 1143 98 1154 132
rect 1098 55 1154 98
rect 1184 132 1240 176
rect 1184 98 1195 132
rect 1229 98 1240 132
rect 1184 55 1240 98
rect 1270 132 1326 176
rect 1270 98 1281 132
rect 1315 98 1326 132
rect 1270 55 1326 98
rect 1356 132 1412 176
rect 1356 98 1367 132
rect 1401 98 1412 132
rect 1356 55 1412 98
rect 1442 132 1498 176
rect 1442 98 1453 132
rect 1487 98 1498 132
rect 1442 55 1498 98
rect 1528 132 1584 176
rect 1528 98 1539 132
rect 1573 98 1584 132
rect 1528 55 1584 98
rect 1614 132 1670 176
rect 1614 98 1625 132
rect 1659 98 1670 132
rect 1614 55 1670 98
rect 1700 132 1756 176
rect 1700 98 1711 132
rect 1745 98 1756 132
rect 1700 55 1756 98
rect 1786 132 1842 176
rect 1786 98 1797 132
rect 1831 98 1842 132
rect 1786 55 1842 98
rect 1872 132 1928 176
rect 1872 98 1883 132
rect 1917 98 1928 132
rect 1872 55 1928 98
rect 1958 132 2014 176
rect 1958 98 1969 132
rect 2003 98 2014 132
rect 1958 55 2014 98
rect 2044 132 2097 176
rect 2044 98 2055 132
rect 2089 98 2097 132
rect 2044 55 2097 98
<< pdiff >>
rect 197 585 250 611
rect 197 551 205 585
rect 239 551 250 585
rect 197 517 250 551
rect 197 483 205 517
rect 239 483 250 517
rect 197 449 250 483
rect 197 415 205 449
rect 239 415 250 449
rect 197 390 250 415
rect 280 585 336 611
rect 280 551 291 585
rect 325 551 336 585
rect 280 517 336 551
rect 280 483 291 517
rect 325 483 336 517
rect 280 449 336 483
rect 280 415 291 449
rect 325 415 336 449
rect 280 390 336 415
rect 366 585 422 611
rect 366 551 377 585
rect 411 551 422 585
rect 366 517 422 551
rect 366 483 377 517
rect 411 483 422 517
rect 366 449 422 483
rect 366 415 377 449
rect 411 415 422 449
rect 366 390 422 415
rect 452 585 505 611
rect 452 551 463 585
rect 497 551 505 585
rect 452 517 505 551
rect 452 483 463 517
rect 497 483 505 517
rect 452 449 505 483
rect 452 415 463 449
rect 497 415 505 449
rect 452 390 505 415
rect 559 584 612 611
rect 559 550 567 584
rect 601 550 612 584
rect 559 516 612 550
rect 559 482 567 516
rect 601 482 612 516
rect 559 448 612 482
rect 559 414 567 448
rect 601 414 612 448
rect 559 368 612 414
rect 642 584 724 611
rect 642 550 666 584
rect 700 550 724 584
rect 642 516 724 550
rect 642 482 666 516
rect 700 482 724 516
rect 642 448 724 482
rect 642 414 666 448
rect 700 414 724 448
rect 642 371 724 414
rect 754 576 810 611
rect 754 542 765 576
rect 799 542 810 576
rect 754 508 810 542
rect 754 474 765 508
rect 799 474 810 508
rect 754 440 810 474
rect 754 406 765 440
rect 799 406 810 440
rect 754 371 810 406
rect 840 584 896 611
rect 840 550 851 584
rect 885 550 896 584
rect 840 516 896 550
rect 840 482 851 516
rect 885 482 896 516
rect 840 448 896 482
rect 840 414 851 448
rect 885 414 896 448
rect 840 371 896 414
rect 926 576 982 611
rect 926 542 937 576
rect 971 542 982 576
rect 926 508 982 542
rect 926 474 937 508
rect 971 474 982 508
rect 926 440 982 474
rect 926 406 937 440
rect 971 406 982 440
rect 926 371 982 406
rect 1012 584 1068 611
rect 1012 550 1023 584
rect 1057 550 1068 584
rect 1012 516 1068 550
rect 1012 482 1023 516
rect 1057 482 1068 516
rect 1012 448 1068 482
rect 1012 414 1023 448
rect 1057 414 1068 448
rect 1012 371 1068 414
rect 1098 576 1154 611
rect 1098 542 1109 576
rect 1143 542 1154 576
rect 1098 508 1154 542
rect 1098 474 1109 508
rect 1143 474 1154 508
rect 1098 440 1154 474
rect 1098 406 1109 440
rect 1143 406 1154 440
rect 1098 371 1154 406
rect 1184 584 1240 611
rect 1184 550 1195 584
rect 1229 550 1240 584
rect 1184 516 1240 550
rect 1184 482 1195 516
rect 1229 482 1240 516
rect 1184 448 1240 482
rect 1184 414 1195 448
rect 1229 414 1240 448
rect 1184 371 1240 414
rect 1270 576 1326 611
rect 1270 542 1281 576
rect 1315 542 1326 576
rect 1270 508 1326 542
rect 1270 474 1281 508
rect 1315 474 1326 508
rect 1270 440 1326 474
rect 1270 406 1281 440
rect 1315 406 1326 440
rect 1270 371 1326 406
rect 1356 584 1412 611
rect 1356 550 1367 584
rect 1401 550 1412 584
rect 1356 516 1412 550
rect 1356 482 1367 516
rect 1401 482 1412 516
rect 1356 448 1412 482
rect 1356 414 1367 448
rect 1401 414 1412 448
rect 1356 371 1412 414
rect 1442 576 1498 611
rect 1442 542 1453 576
rect 1487 542 1498 576
rect 1442 508 1498 542
rect 1442 474 1453 508
rect 1487 474 1498 508
rect 1442 440 1498 474
rect 1442 406 1453 440
rect 1487 406 1498 440
rect 1442 371 1498 406
rect 1528 584 1584 611
rect 1528 550 1539 584
rect 1573 550 1584 584
rect 1528 516 1584 550
rect 1528 482 1539 516
rect 1573 482 1584 516
rect 1528 448 1584 482
rect 1528 414 1539 448
rect 1573 414 1584 448
rect 1528 371 1584 414
rect 1614 576 1670 611
rect 1614 542 1625 576
rect 1659 542 1670 576
rect 1614 508 1670 542
rect 1614 474 1625 508
rect 1659 474 1670 508
rect 1614 440 1670 474
rect 1614 406 1625 440
rect 1659 406 1670 440
rect 1614 371 1670 406
rect 1700 584 1756 611
rect 1700 550 1711 584
rect 1745 550 1756 584
rect 1700 516 1756 550
rect 1700 482 1711 516
rect 1745 482 1756 516
rect 1700 448 1756 482
rect 1700 414 1711 448
rect 1745 414 1756 448
rect 1700 371 1756 414
rect 1786 576 1842 611
rect 1786 542 1797 576
rect 1831 542 1842 576
rect 1786 508 1842 542
rect 1786 474 1797 508
rect 1831 474 1842 508
rect 1786 440 1842 474
rect 1786 406 1797 440
rect 1831 406 1842 440
rect 1786 371 1842 406
rect 1872 584 1928 611
rect 1872 550 1883 584
rect 1917 550 1928 584
rect 1872 516 1928 550
rect 1872 482 1883 516
rect 1917 482 1928 516
rect 1872 448 1928 482
rect 1872 414 1883 448
rect 1917 414 1928 448
rect 1872 371 1928 414
rect 1958 576 2014 611
rect 1958 542 1969 576
rect 2003 542 2014 576
rect 1958 508 2014 542
rect 1958 474 1969 508
rect 2003 474 2014 508
rect 1958 440 2014 474
rect 1958 406 1969 440
rect 2003 406 2014 440
rect 1958 371 2014 406
rect 2044 584 2100 611
rect 2044 550 2055 584
rect 2089 550 2100 584
rect 2044 516 2100 550
rect 2044 482 2055 516
rect 2089 482 2100 516
rect 2044 448 2100 482
rect 2044 414 2055 448
rect 2089 414 2100 448
rect 2044 371 2100 414
rect 2130 576 2186 611
rect 2130 542 2141 576
rect 2175 542 2186 576
rect 2130 508 2186 542
rect 2130 474 2141 508
rect 2175 474 2186 508
rect 2130 440 2186 474
rect 2130 406 2141 440
rect 2175 406 2186 440
rect 2130 371 2186 406
rect 2216 584 2272 611
rect 2216 550 2227 584
rect 2261 550 2272 584
rect 2216 516 2272 550
rect 2216 482 2227 516
rect 2261 482 2272 516
rect 2216 448 2272 482
rect 2216 414 2227 448
rect 2261 414 2272 448
rect 2216 371 2272 414
rect 2302 576 2355 611
rect 2302 542 2313 576
rect 2347 542 2355 576
rect 2302 508 2355 542
rect 2302 474 2313 508
rect 2347 474 2355 508
rect 2302 440 2355 474
rect 2302 406 2313 440
rect 2347 406 2355 440
rect 2302 371 2355 406
rect 642 368 695 371
<< ndiffc >>
rect 205 98 239 132
rect 291 98 325 132
rect 377 98 411 132
rect 567 84 601 118
rect 666 84 700 118
rect 765 98 799 132
rect 851 98 885 132
rect 937 98 971 132
rect 1023 98 1057 132
rect 1109 98 1143 132
rect 1195 98 1229 132
rect 1281 98 1315 132
rect 1367 98 1401 132
rect 1453 98 1487 132
rect 1539 98 1573 132
rect 1625 98 1659 132
rect 1711 98 1745 132
rect 1797 98 1831 132
rect 1883 98 1917 132
rect 1969 98 2003 132
rect 2055 98 2089 132
<< pdiffc >>
rect 205 551 239 585
rect 205 483 239 517
rect 205 415 239 449
rect 291 551 325 585
rect 291 483 325 517
rect 291 415 325 449
rect 377 551 411 585
rect 377 483 411 517
rect 377 415 411 449
rect 463 551 497 585
rect 463 483 497 517
rect 463 415 497 449
rect 567 550 601 584
rect 567 482 601 516
rect 567 414 601 448
rect 666 550 700 584
rect 666 482 700 516
rect 666 414 700 448
rect 765 542 799 576
rect 765 474 799 508
rect 765 406 799 440
rect 851 550 885 584
rect 851 482 885 516
rect 851 414 885 448
rect 937 542 971 576
rect 937 474 971 508
rect 937 406 971 440
rect 1023 550 1057 584
rect 1023 482 1057 516
rect 1023 414 1057 448
rect 1109 542 1143 576
rect 1109 474 1143 508
rect 1109 406 1143 440
rect 1195 550 1229 584
rect 1195 482 1229 516
rect 1195 414 1229 448
rect 1281 542 1315 576
rect 1281 474 1315 508
rect 1281 406 1315 440
rect 1367 550 1401 584
rect 1367 482 1401 516
rect 1367 414 1401 448
rect 1453 542 1487 576
rect 1453 474 1487 508
rect 1453 406 1487 440
rect 1539 550 1573 584
rect 1539 482 1573 516
rect 1539 414 1573 448
rect 1625 542 1659 576
rect 1625 474 1659 508
rect 1625 406 1659 440
rect 1711 550 1745 584
rect 1711 482 1745 516
rect 1711 414 1745 448
rect 1797 542 1831 576
rect 1797 474 1831 508
rect 1797 406 1831 440
rect 1883 550 1917 584
rect 1883 482 1917 516
rect 1883 414 1917 448
rect 1969 542 2003 576
rect 1969 474 2003 508
rect 1969 406 2003 440
rect 2055 550 2089 584
rect 2055 482 2089 516
rect 2055 414 2089 448
rect 2141 542 2175 576
rect 2141 474 2175 508
rect 2141 406 2175 440
rect 2227 550 2261 584
rect 2227 482 2261 516
rect 2227 414 2261 448
rect 2313 542 2347 576
rect 2313 474 2347 508
rect 2313 406 2347 440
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
rect 250 611 280 637
rect 336 611 366 637
rect 422 611 452 637
rect 612 611 642 637
rect 724 611 754 637
rect 810 611 840 637
rect 896 611 926 637
rect 982 611 1012 637
rect 1068 611 1098 637
rect 1154 611 1184 637
rect 1240 611 1270 637
rect 1326 611 1356 637
rect 1412 611 1442 637
rect 1498 611 1528 637
rect 1584 611 1614 637
rect 1670 611 1700 637
rect 1756 611 1786 637
rect 1842 611 1872 637
rect 1928 611 1958 637
rect 2014 611 2044 637
rect 2100 611 2130 637
rect 2186 611 2216 637
rect 2272 611 2302 637
rect 250 337 280 390
rect 210 321 280 337
rect 210 287 220 321
rect 254 319 280 321
rect 336 319 366 390
rect 422 319 452 390
rect 612 337 642 368
rect 724 337 754 371
rect 254 289 452 319
rect 572 321 642 337
rect 254 287 280 289
rect 210 271 280 287
rect 250 176 280 271
rect 336 176 366 289
rect 572 287 582 321
rect 616 287 642 321
rect 572 271 642 287
rect 684 321 754 337
rect 684 287 694 321
rect 728 319 754 321
rect 810 319 840 371
rect 896 319 926 371
rect 982 319 1012 371
rect 1068 319 1098 371
rect 1154 319 1184 371
rect 1240 319 1270 371
rect 1326 319 1356 371
rect 1412 319 1442 371
rect 1498 319 1528 371
rect 1584 319 1614 371
rect 1670 319 1700 371
rect 1756 319 1786 371
rect 1842 319 1872 371
rect 1928 319 1958 371
rect 2014 319 2044 371
rect 2100 319 2130 371
rect 2186 319 2216 371
rect 2272 319 2302 371
rect 728 289 2302 319
rect 728 287 754 289
rect 684 271 754 287
rect 612 147 642 271
rect 724 176 754 271
rect 810 176 840 289
rect 896 176 926 289
rect 982 176 1012 289
rect 1068 176 1098 289
rect 1154 176 1184 289
rect 1240 176 1270 289
rect 1326 176 1356 289
rect 1412 176 1442 289
rect 1498 176 1528 289
rect 1584 176 1614 289
rect 1670 176 1700 289
rect 1756 176 1786 289
rect 1842 176 1872 289
rect 1928 176 1958 289
rect 2014 176 2044 289
rect 250 29 280 55
rect 336 29 366 55
rect 612 29 642 55
rect 724 29 754 55
rect 810 29 840 55
rect 896 29 926 55
rect 982 29 1012 55
rect 1068 29 1098 55
rect 1154 29 1184 55
rect 1240 29 1270 55
rect 1326 29 1356 55
rect 1412 29 1442 55
rect 1498 29 1528 55
rect 1584 29 1614 55
rect 1670 29 1700 55
rect 1756 29 1786 55
rect 1842 29 1872 55
rect 1928 29 1958 55
rect 2014 29 2044 55
<< polycont >>
rect 220 287 254 321
rect 582 287 616 321
rect 694 287 728 321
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
rect 1889 649 1951 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2239 683
rect 2273 649 2335 683
rect 2369 649 2400 683
rect 101 516 135 649
rect 101 466 135 482
rect 205 585 239 649
rect 205 517 239 551
rect 205 449 239 483
rect 205 399 239 415
rect 291 585 325 601
rect 291 517 325 551
rect 291 449 325 483
rect 291 350 325 415
rect 377 585 411 649
rect 377 517 411 551
rect 377 449 411 483
rect 377 399 411 415
rect 463 585 497 601
rect 463 517 497 551
rect 463 449 497 483
rect 463 350 497 415
rect 567 584 601 649
rect 567 516 601 550
rect 567 448 601 482
rect 567 398 601 414
rect 666 584 700 649
rect 666 516 700 550
rect 666 448 700 482
rect 666 398 700 414
rect 765 576 799 592
rect 765 508 799 542
rect 765 440 799 474
rect 765 350 799 406
rect 851 584 885 649
rect 851 516 885 550
rect 851 448 885 482
rect 851 398 885 414
rect 937 576 971 592
rect 937 508 971 542
rect 937 440 971 474
rect 937 350 971 406
rect 1023 584 1057 649
rect 1023 516 1057 550
rect 1023 448 1057 482
rect 1023 398 1057 414
rect 1109 576 1143 592
rect 1109 508 1143 542
rect 1109 440 1143 474
rect 1109 350 1143 406
rect 1195 584 1229 649
rect 1195 516 1229 550
rect 1195 448 1229 482
rect 1195 398 1229 414
rect 1281 576 1315 592
rect 1281 508 1315 542
rect 1281 440 1315 474
rect 1281 350 1315 406
rect 1367 584 1401 649
rect 1367 516 1401 550
rect 1367 448 1401 482
rect 1367 398 1401 414
rect 1453 576 1487 592
rect 1453 508 1487 542
rect 1453 440 1487 474
rect 1453 350 1487 406
rect 1539 584 1573 649
rect 1539 516 1573 550
rect 1539 448 1573 482
rect 1539 398 1573 414
rect 1625 576 1659 592
rect 1625 508 1659 542
rect 1625 440 1659 474
rect 1625 350 1659 406
rect 1711 584 1745 649
rect 1711 516 1745 550
rect 1711 448 1745 482
rect 1711 398 1745 414
rect 1797 576 1831 592
rect 1797 508 1831 542
rect 1797 440 1831 474
rect 1797 350 1831 406
rect 1883 584 1917 649
rect 1883 516 1917 550
rect 1883 448 1917 482
rect 1883 398 1917 414
rect 1969 576 2003 592
rect 1969 508 2003 542
rect 1969 440 2003 474
rect 1969 350 2003 406
rect 2055 584 2089 649
rect 2055 516 2089 550
rect 2055 448 2089 482
rect 2055 398 2089 414
rect 2141 576 2175 592
rect 2141 508 2175 542
rect 2141 440 2175 474
rect 2141 350 2175 406
rect 2227 584 2261 649
rect 2227 516 2261 550
rect 2227 448 2261 482
rect 2227 398 2261 414
rect 2313 576 2347 592
rect 2313 508 2347 542
rect 2313 440 2347 474
rect 2313 350 2347 406
rect 127 321 254 350
rect 127 287 220 321
rect 127 271 254 287
rect 291 321 728 350
rect 291 287 582 321
rect 616 287 694 321
rect 291 271 728 287
rect 765 271 2347 350
rect 101 183 135 199
rect 101 17 135 149
rect 205 132 239 148
rect 205 17 239 98
rect 291 132 325 271
rect 291 82 325 98
rect 377 132 411 148
rect 377 17 411 98
rect 567 118 601 134
rect 567 17 601 84
rect 666 118 700 134
rect 666 17 700 84
rect 765 132 799 271
rect 765 82 799 98
rect 851 132 885 148
rect 851 17 885 98
rect 937 132 971 271
rect 937 82 971 98
rect 1023 132 1057 148
rect 1023 17 1057 98
rect 1109 132 1143 271
rect 1109 82 1143 98
rect 1195 132 1229 148
rect 1195 17 1229 98
rect 1281 132 1315 271
rect 1281 82 1315 98
rect 1367 132 1401 148
rect 1367 17 1401 98
rect 1453 132 1487 271
rect 1453 82 1487 98
rect 1539 132 1573 148
rect 1539 17 1573 98
rect 1625 132 1659 271
rect 1625 82 1659 98
rect 1711 132 1745 148
rect 1711 17 1745 98
rect 1797 132 1831 271
rect 1797 82 1831 98
rect 1883 132 1917 148
rect 1883 17 1917 98
rect 1969 132 2003 271
rect 1969 82 2003 98
rect 2055 132 2089 148
rect 2055 17 2089 98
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
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2400 17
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
rect 1951 649 1985 683
rect 2047 649 2081 683
rect 2143 649 2177 683
rect 2239 649 2273 683
rect 2335 649 2369 683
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
rect 1951 -17 1985 17
rect 2047 -17 2081 17
rect 2143 -17 2177 17
rect 2239 -17 2273 17
rect 2335 -17 2369 17
<< metal1 >>
rect 0 683 2400 725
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
rect 1889 649 1951 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2239 683
rect 2273 649 2335 683
rect 2369 649 2400 683
rect 0 607 2400 649
rect 0 17 2400 59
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
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2400 17
rect 0 -59 2400 -17
<< labels >>
rlabel locali 127 271 254 350 0 A
port 1 nsew signal input
rlabel locali 765 271 2347 350 0 Y
port 2 nsew signal output
rlabel metal1 0 607 2400 725 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -59 2400 59 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2400 666
string LEFclass CORE
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 76 408 160 590 0 256 2400 332 0 76 76 256 160 76 2400 256 0 0 2400 76
string MASKHINTS_PSDM 0 590 2400 666 0 408 76 590 160 408 2400 590 0 332 2400 408 76 76 160 256
<< end >>
