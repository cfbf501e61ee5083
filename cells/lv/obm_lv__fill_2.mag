magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 222 582
<< locali >>
rect 0 -17 184 17
rect 0 527 184 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 29 527 63 561
rect 121 527 155 561
<< metal1 >>
rect 0 -48 184 48
rect 0 496 184 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 184 544
string LEFclass CORE SPACER
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
