magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 29 -17 63 17
<< nmos >>
rect 89 47 119 131
<< pmoshvt >>
rect 161 297 191 381
<< ndiff >>
rect 32 47 89 131
rect 119 47 176 131
<< pdiff >>
rect 104 297 161 381
rect 191 297 248 381
<< ndiffc >>
rect 44 67 78 101
rect 130 67 164 101
<< pdiffc >>
rect 116 309 150 343
rect 202 309 236 343
<< poly >>
rect 89 21 119 47
rect 89 131 119 209
rect 22 209 119 275
rect 161 381 191 407
rect 161 265 191 297
rect 161 199 246 265
<< polycont >>
rect 32 225 66 259
rect 202 215 236 249
<< locali >>
rect 0 -17 276 17
rect 0 527 276 561
rect 44 17 78 117
rect 130 51 164 182
rect 130 182 252 249
rect 29 209 66 293
rect 29 293 150 359
rect 202 293 236 527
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
flabel locali s 29 225 63 259 0 FreeSans 200 0 0 0 HI
port 1 nsew signal output
flabel locali s 213 199 247 233 0 FreeSans 200 0 0 0 LO
port 2 nsew signal output
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
