magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 130 582
<< psubdiff >>
rect 29 63 63 159
<< nsubdiff >>
rect 29 385 63 423
rect 29 457 63 481
<< nsubdiffcont >>
rect 29 423 63 457
<< locali >>
rect 0 -17 92 17
rect 0 527 92 561
rect 29 17 63 137
rect 29 407 63 527
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
<< metal1 >>
rect 0 -48 92 48
rect 0 496 92 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 544
string LEFclass CORE WELLTAP
string LEFsite unithd
string LEFsymmetry X Y R90
string generator tests/cases/retarget/make_cases.py; tap with a p-tap strip and no p-tap contact
<< end >>
