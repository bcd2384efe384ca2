magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 244 384 666
<< nmos >>
rect 221 47 251 168
<< pmos >>
rect 221 287 251 619
<< ndiff >>
rect 168 116 221 168
rect 168 82 176 116
rect 210 82 221 116
rect 168 47 221 82
rect 251 124 304 168
rect 251 90 262 124
rect 296 90 304 124
rect 251 47 304 90
<< pdiff >>
rect 168 575 221 619
rect 168 541 176 575
rect 210 541 221 575
rect 168 507 221 541
rect 168 473 176 507
rect 210 473 221 507
rect 168 439 221 473
rect 168 405 176 439
rect 210 405 221 439
rect 168 371 221 405
rect 168 337 176 371
rect 210 337 221 371
rect 168 287 221 337
rect 251 575 304 619
rect 251 541 262 575
rect 296 541 304 575
rect 251 507 304 541
rect 251 473 262 507
rect 296 473 304 507
rect 251 439 304 473
rect 251 405 262 439
rect 296 405 304 439
rect 251 371 304 405
rect 251 337 262 371
rect 296 337 304 371
rect 251 287 304 337
<< ndiffc >>
rect 176 82 210 116
rect 262 90 296 124
<< pdiffc >>
rect 176 541 210 575
rect 176 473 210 507
rect 176 405 210 439
rect 176 337 210 371
rect 262 541 296 575
rect 262 473 296 507
rect 262 405 296 439
rect 262 337 296 371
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
rect 221 619 251 645
rect 221 256 251 287
rect 181 240 251 256
rect 181 206 191 240
rect 225 206 251 240
rect 181 190 251 206
rect 221 168 251 190
rect 221 21 251 47
<< polycont >>
rect 191 206 225 240
<< locali >>
rect 36 647 70 649
rect 36 515 70 613
rect 36 447 70 481
rect 36 397 70 413
rect 176 647 210 649
rect 176 575 210 613
rect 176 507 210 541
rect 176 439 210 473
rect 176 371 210 405
rect 176 321 210 337
rect 262 575 296 591
rect 262 507 296 541
rect 296 473 353 498
rect 262 464 353 473
rect 262 439 296 464
rect 262 371 296 405
rect 262 321 296 337
rect 191 240 296 256
rect 225 206 296 240
rect 191 190 296 206
rect 27 160 61 176
rect 27 53 61 126
rect 27 17 61 19
rect 176 116 210 132
rect 176 53 210 82
rect 262 124 296 190
rect 262 74 296 90
rect 176 17 210 19
<< viali >>
rect 36 613 70 647
rect 176 613 210 647
rect 27 19 61 53
rect 176 19 210 53
<< metal1 >>
rect 0 647 384 725
rect 0 613 36 647
rect 70 613 176 647
rect 210 613 384 647
rect 0 607 384 613
rect 0 53 384 59
rect 0 19 27 53
rect 61 19 176 53
rect 210 19 384 53
rect 0 -59 384 19
<< labels >>
rlabel locali 262 464 353 498 0 HI
port 1 nsew signal output
rlabel metal1 0 607 384 725 0 VPWR
port 2 nsew power bidirectional
rlabel metal1 0 -59 384 59 0 VGND
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 666
string LEFclass CORE TIEHIGH
string LEFsite weft9t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 338 95 590 95 76 384 262 0 0 384 76
string MASKHINTS_PSDM 0 590 384 666 95 338 384 590 0 262 384 338 0 76 95 262
<< end >>
