magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< metal1 >>
rect 0 -48 276 48
<< labels >>
flabel metal9 s 0 0 10 10 0 FreeSans 200 0 0 0 A
<< end >>
