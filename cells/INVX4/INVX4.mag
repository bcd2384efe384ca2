magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -36 260 516 719
<< nmos >>
rect 96 71 126 185
rect 182 71 212 185
rect 268 71 298 185
rect 354 71 384 185
<< pmos >>
rect 96 304 126 595
rect 182 304 212 595
rect 268 304 298 595
rect 354 304 384 595
<< ndiff >>
rect 43 145 96 185
rect 43 111 51 145
rect 85 111 96 145
rect 43 71 96 111
rect 126 145 182 185
rect 126 111 137 145
rect 171 111 182 145
rect 126 71 182 111
rect 212 145 268 185
rect 212 111 223 145
rect 257 111 268 145
rect 212 71 268 111
rect 298 145 354 185
rect 298 111 309 145
rect 343 111 354 145
rect 298 71 354 111
rect 384 145 437 185
rect 384 111 395 145
rect 429 111 437 145
rect 384 71 437 111
<< pdiff >>
rect 43 568 96 595
rect 43 534 51 568
rect 85 534 96 568
rect 43 500 96 534
rect 43 466 51 500
rect 85 466 96 500
rect 43 432 96 466
rect 43 398 51 432
rect 85 398 96 432
rect 43 364 96 398
rect 43 330 51 364
rect 85 330 96 364
rect 43 304 96 330
rect 126 568 182 595
rect 126 534 137 568
rect 171 534 182 568
rect 126 500 182 534
rect 126 466 137 500
rect 171 466 182 500
rect 126 432 182 466
rect 126 398 137 432
rect 171 398 182 432
rect 126 364 182 398
rect 126 330 137 364
rect 171 330 182 364
rect 126 304 182 330
rect 212 568 268 595
rect 212 534 223 568
rect 257 534 268 568
rect 212 500 268 534
rect 212 466 223 500
rect 257 466 268 500
rect 212 432 268 466
rect 212 398 223 432
rect 257 398 268 432
rect 212 364 268 398
rect 212 330 223 364
rect 257 330 268 364
rect 212 304 268 330
rect 298 568 354 595
rect 298 534 309 568
rect 343 534 354 568
rect 298 500 354 534
rect 298 466 309 500
rect 343 466 354 500
rect 298 432 354 466
rect 298 398 309 432
rect 343 398 354 432
rect 298 364 354 398
rect 298 330 309 364
rect 343 330 354 364
rect 298 304 354 330
rect 384 568 437 595
rect 384 534 395 568
rect 429 534 437 568
rect 384 500 437 534
rect 384 466 395 500
rect 429 466 437 500
rect 384 432 437 466
rect 384 398 395 432
rect 429 398 437 432
rect 384 364 437 398
rect 384 330 395 364
rect 429 330 437 364
rect 384 304 437 330
<< ndiffc >>
rect 51 111 85 145
rect 137 111 171 145
rect 223 111 257 145
rect 309 111 343 145
rect 395 111 429 145
<< pdiffc >>
rect 51 534 85 568
rect 51 466 85 500
rect 51 398 85 432
rect 51 330 85 364
rect 137 534 171 568
rect 137 466 171 500
rect 137 398 171 432
rect 137 330 171 364
rect 223 534 257 568
rect 223 466 257 500
rect 223 398 257 432
rect 223 330 257 364
rect 309 534 343 568
rect 309 466 343 500
rect 309 398 343 432
rect 309 330 343 364
rect 395 534 429 568
rect 395 466 429 500
rect 395 398 429 432
rect 395 330 429 364
<< psubdiff >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
<< nsubdiff >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 480 683
<< psubdiffcont >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
<< nsubdiffcont >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
<< poly >>
rect 96 595 126 621
rect 182 595 212 621
rect 268 595 298 621
rect 354 595 384 621
rect 96 273 126 304
rect 56 257 126 273
rect 56 223 66 257
rect 100 255 126 257
rect 182 255 212 304
rect 268 255 298 304
rect 354 255 384 304
rect 100 225 384 255
rect 100 223 126 225
rect 56 207 126 223
rect 96 185 126 207
rect 182 185 212 225
rect 268 185 298 225
rect 354 185 384 225
rect 96 45 126 71
rect 182 45 212 71
rect 268 45 298 71
rect 354 45 384 71
<< polycont >>
rect 66 223 100 257
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 480 683
rect 51 568 85 649
rect 51 500 85 534
rect 51 432 85 466
rect 51 364 85 398
rect 51 314 85 330
rect 137 568 171 584
rect 137 500 171 534
rect 137 432 171 466
rect 137 364 171 398
rect 137 273 171 330
rect 223 568 257 649
rect 223 500 257 534
rect 223 432 257 466
rect 223 364 257 398
rect 223 314 257 330
rect 309 568 343 584
rect 309 500 343 534
rect 309 432 343 466
rect 309 364 343 398
rect 309 273 343 330
rect 395 568 429 649
rect 395 500 429 534
rect 395 432 429 466
rect 395 364 429 398
rect 395 314 429 330
rect 31 257 100 273
rect 31 223 66 257
rect 31 207 100 223
rect 137 207 343 273
rect 51 145 85 161
rect 51 17 85 111
rect 137 145 171 207
rect 137 95 171 111
rect 223 145 257 161
rect 223 17 257 111
rect 309 145 343 207
rect 309 95 343 111
rect 395 145 429 161
rect 395 17 429 111
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
<< metal1 >>
rect 0 683 480 714
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 480 683
rect 0 618 480 649
rect 0 17 480 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 -48 480 -17
<< labels >>
rlabel locali 31 207 100 273 0 A
port 1 nsew signal input
rlabel locali 137 207 343 273 0 Y
port 2 nsew signal output
rlabel metal1 0 618 480 714 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -48 480 48 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 666
string LEFclass CORE
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM -26 622 506 710 -26 44 506 279
string MASKHINTS_PSDM -26 279 506 622 -26 -44 506 44
<< end >>
