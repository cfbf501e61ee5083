magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< metal1 >>
rect 0 -48 276 48
<< labels >>
rlabel s 0 0 10 10 1 A
<< end >>
