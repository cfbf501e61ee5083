magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 29 -17 63 17
<< locali >>
rect 0 -17 276 17
rect 0 527 276 561
rect 62 200 96 300
rect 130 200 164 300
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
flabel locali s 62 233 96 267 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 130 233 164 267 0 FreeSans 200 0 0 0 B
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string generator tests/cases/retarget/make_cases.py; two facing li1 pins at phase 0.16 um
<< end >>
