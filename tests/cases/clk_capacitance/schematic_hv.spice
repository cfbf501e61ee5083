* Thick-oxide clock-input case for the CLK capacitance testbench

.subckt obm_hv__tgff_1 CLK D VGND VNB VPB VPWR Q
Xmn8 clkb CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmp8 clkb CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
Xmn9 clkd clkb VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Cw0 CLK VGND 5.78e-17
.ends
