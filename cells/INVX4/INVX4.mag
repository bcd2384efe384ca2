magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -36 260 516 719
<< nmos >>
rect 96 71 126 184
rect 182 71 212 184
rect 268 71 298 184
rect 354 71 384 184
<< pmos >>
rect 96 303 126 595
rect 182 303 212 595
rect 268 303 298 595
rect 354 303 384 595
<< ndiff >>
rect 43 144 96 184
rect 43 110 51 144
rect 85 110 96 144
rect 43 71 96 110
rect 126 144 182 184
rect 126 110 137 144
rect 171 110 182 144
rect 126 71 182 110
rect 212 144 268 184
rect 212 110 223 144
rect 257 110 268 144
rect 212 71 268 110
rect 298 144 354 184
rect 298 110 309 144
rect 343 110 354 144
rect 298 71 354 110
rect 384 144 437 184
rect 384 110 395 144
rect 429 110 437 144
rect 384 71 437 110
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
rect 43 303 96 330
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
rect 126 303 182 330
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
rect 212 303 268 330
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
rect 298 303 354 330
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
rect 384 303 437 330
<< ndiffc >>
rect 51 110 85 144
rect 137 110 171 144
rect 223 110 257 144
rect 309 110 343 144
rect 395 110 429 144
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
rect 96 272 126 303
rect 56 256 126 272
rect 56 222 66 256
rect 100 254 126 256
rect 182 254 212 303
rect 268 254 298 303
rect 354 254 384 303
rect 100 224 384 254
rect 100 222 126 224
rect 56 206 126 222
rect 96 184 126 206
rect 182 184 212 224
rect 268 184 298 224
rect 354 184 384 224
rect 96 45 126 71
rect 182 45 212 71
rect 268 45 298 71
rect 354 45 384 71
<< polycont >>
rect 66 222 100 256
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
rect 137 272 171 330
rect 223 568 257 649
rect 223 500 257 534
rect 223 432 257 466
rect 223 364 257 398
rect 223 314 257 330
rect 309 568 343 584
rect 309 500 343 534
rect 309 432 343 466
rect 309 364 343 398
rect 309 272 343 330
rect 395 568 429 649
rect 395 500 429 534
rect 395 432 429 466
rect 395 364 429 398
rect 395 314 429 330
rect 31 256 100 272
rect 31 222 66 256
rect 31 206 100 222
rect 137 206 343 272
rect 51 144 85 160
rect 51 17 85 110
rect 137 144 171 206
rect 137 94 171 110
rect 223 144 257 160
rect 223 17 257 110
rect 309 144 343 206
rect 309 94 343 110
rect 395 144 429 160
rect 395 17 429 110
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
rlabel locali 31 206 100 272 0 A
port 1 nsew signal input
rlabel locali 137 206 343 272 0 Y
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
string MASKHINTS_NSDM -26 622 506 710 -26 44 506 278
string MASKHINTS_PSDM -26 278 506 622 -26 -44 506 44
<< end >>
