* pufbit_1 case with equal latch nodes
.subckt case RST VGND VPWR Q
Cw0 a VGND 1e-15
Cw1 a rstb 0.5e-15
Cw2 b VGND 1e-15
Cw3 b rstb 0.5e-15
Cw4 a b 0.1e-15
.ends
