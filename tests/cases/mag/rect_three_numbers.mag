magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< metal1 >>
rect 0 -48 276
<< end >>
