magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 29 -17 63 17
<< nmos >>
rect 157 47 187 177
<< pmoshvt >>
rect 157 297 187 497
<< ndiff >>
rect 100 47 146 177
rect 187 47 244 177
rect 146 47 157 177
<< pdiff >>
rect 100 297 157 497
rect 187 297 244 497
<< ndiffc >>
rect 112 67 146 101
rect 198 67 232 101
rect 198 135 232 169
<< pdiffc >>
rect 112 305 146 339
rect 112 373 146 407
rect 112 441 146 475
rect 198 305 232 339
rect 198 373 232 407
rect 198 441 232 475
<< poly >>
rect 157 21 187 47
rect 157 177 187 204
rect 26 204 187 270
rect 157 270 187 297
rect 157 497 187 523
<< polycont >>
rect 36 220 70 254
<< locali >>
rect 0 -17 276 17
rect 0 527 276 561
rect 112 17 146 185
rect 112 289 146 527
rect 198 51 247 491
rect 29 204 70 270
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 48
rect 0 496 276 592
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
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string generator tests/cases/retarget/make_cases.py; inv_1 with its NMOS source diffusion split at its contact's right edge
<< end >>
