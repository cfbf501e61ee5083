magic
tech nokit
magscale 1 2
<< metal1 >>
rect 0 -48 276 48
<< end >>
