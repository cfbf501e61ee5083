magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< metal1 >>
rect 0 -48 276 48
<< labels >>
port 1 nsew signal input
<< end >>
