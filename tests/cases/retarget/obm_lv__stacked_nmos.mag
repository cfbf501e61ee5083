magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 29 -17 63 17
<< nmos >>
rect 157 47 187 177
rect 251 47 281 177
<< pmoshvt >>
rect 251 297 281 497
<< ndiff >>
rect 100 47 157 177
rect 281 47 338 177
rect 187 47 203 177
rect 203 47 219 177
rect 219 47 235 177
rect 235 47 251 177
<< pdiff >>
rect 194 297 251 497
rect 281 297 338 497
<< ndiffc >>
rect 112 67 146 101
rect 112 135 146 169
rect 292 67 326 101
rect 292 135 326 169
<< pdiffc >>
rect 206 305 240 339
rect 206 373 240 407
rect 206 441 240 475
rect 292 305 326 339
rect 292 373 326 407
rect 292 441 326 475
<< poly >>
rect 157 21 187 47
rect 157 177 187 204
rect 26 204 281 270
rect 251 270 281 297
rect 251 497 281 523
rect 251 21 281 47
rect 251 177 281 204
<< polycont >>
rect 36 220 70 254
<< locali >>
rect 0 -17 368 17
rect 0 527 368 561
rect 112 17 146 185
rect 206 289 240 527
rect 292 51 341 491
rect 29 204 70 270
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
<< metal1 >>
rect 0 -48 368 48
rect 0 496 368 592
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
flabel locali s 307 221 341 255 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string generator tests/cases/retarget/make_cases.py; inv_1 with two stacked NMOS sharing diffusion in four pieces
<< end >>
