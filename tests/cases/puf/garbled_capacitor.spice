* latch.spice with a capacitor value that is no number
.subckt cell RST VGND VNB VPB VPWR Q
X0 a b tail_a VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5
X1 tail_b a b VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5
X2 VPWR b a VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X3 b a VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
Cw0 a rstb 7e-16
Cw1 b rstb 9e-16
Cw2 a VGND 2e-16
Cw3 b VGND four
Cw4 a b 3e-16
Cw5 Q a 1e-16
.ends cell
