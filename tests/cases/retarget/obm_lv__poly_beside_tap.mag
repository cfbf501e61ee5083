magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 222 582
<< psubdiff >>
rect 29 63 63 87
rect 29 121 63 159
<< psubdiffcont >>
rect 29 87 63 121
<< locali >>
rect 0 -17 184 17
rect 0 527 184 561
rect 29 17 63 137
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
<< metal1 >>
rect 0 -48 184 48
rect 0 496 184 592
<< poly >>
rect 74 63 104 159
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 184 544
string LEFclass CORE WELLTAP
string LEFsite unithd
string LEFsymmetry X Y R90
string generator tests/cases/retarget/make_cases.py; tap with its p-tap alone and a field poly strip beside it
<< end >>
