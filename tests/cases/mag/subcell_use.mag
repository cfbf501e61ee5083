magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< metal1 >>
rect 0 -48 276 48
use obm_lv__inv_1 inv_0
timestamp 1766188800
transform 1 0 0 0 1 0
box 0 0 276 544
<< end >>
