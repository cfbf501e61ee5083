magic
tech sky130A
magscale 1 2
timestamp 1766188800
rect 0 -48 276 48
<< metal1 >>
rect 0 496 276 592
<< end >>
