* tgff_limits case with two devices
.subckt case A Y VGND VNB VPB VPWR
Xmn Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
Xmp Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends
