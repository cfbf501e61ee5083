* pufbit_1 case with a capacitor line that has no value
.subckt case RST VGND VPWR Q
Cw0 a VGND
Cw1 b VGND 1e-15
.ends
