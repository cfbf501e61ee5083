* pufbit_1 case with no capacitor on node b
.subckt case RST VGND VPWR Q
Cw0 a VGND 1e-15
.ends
