* tgff_limits case with a device line that has no length
.subckt case A Y VGND VNB VPB VPWR
Xmn Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65
.ends
