magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< metal1 >>
rect 276 -48 0 48
<< end >>
