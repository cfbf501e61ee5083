magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 29 -17 63 17
<< nmos >>
rect 157 47 187 177
rect 366 47 396 177
<< pmoshvt >>
rect 157 297 187 497
rect 365 297 395 497
<< ndiff >>
rect 100 47 157 177
rect 395 47 452 177
rect 187 47 244 177
rect 308 47 365 177
<< pdiff >>
rect 100 297 157 497
rect 395 297 452 497
rect 187 297 244 497
rect 308 297 365 497
<< ndiffc >>
rect 112 67 146 101
rect 406 67 440 101
rect 112 135 146 169
rect 406 135 440 169
rect 198 67 232 101
rect 320 67 354 101
rect 198 135 232 169
rect 320 135 354 169
<< pdiffc >>
rect 112 305 146 339
rect 406 305 440 339
rect 112 373 146 407
rect 406 373 440 407
rect 112 441 146 475
rect 406 441 440 475
rect 198 305 232 339
rect 320 305 354 339
rect 198 373 232 407
rect 320 373 354 407
rect 198 441 232 475
rect 320 441 354 475
<< poly >>
rect 157 21 187 47
rect 365 21 395 47
rect 157 177 187 204
rect 365 177 395 204
rect 26 204 187 270
rect 365 204 526 270
rect 157 270 187 297
rect 365 270 395 297
rect 157 497 187 523
rect 365 497 395 523
<< polycont >>
rect 36 220 70 254
rect 482 220 516 254
<< locali >>
rect 0 -17 552 17
rect 0 527 552 561
rect 112 17 146 185
rect 406 17 440 185
rect 112 289 146 527
rect 406 289 440 527
rect 198 51 247 491
rect 305 51 354 491
rect 29 204 70 270
rect 482 204 523 270
<< viali >>
rect 29 -17 63 17
rect 305 -17 339 17
rect 121 -17 155 17
rect 397 -17 431 17
rect 213 -17 247 17
rect 489 -17 523 17
rect 29 527 63 561
rect 305 527 339 561
rect 121 527 155 561
rect 397 527 431 561
rect 213 527 247 561
rect 489 527 523 561
<< metal1 >>
rect 0 -48 552 48
rect 0 496 552 592
<< labels >>
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 213 221 247 255 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 B
port 7 nsew signal input
flabel locali s 305 221 339 255 0 FreeSans 200 0 0 0 Z
port 12 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 552 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string generator tests/cases/retarget/make_cases.py; inv_1 and its mirror image, one gate moved by 1 internal unit
<< end >>
