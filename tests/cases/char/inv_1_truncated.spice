* A truncated copy of inv_1.spice made for this test, cut after X0 so that X1 and .ends are missing
.subckt obm_lv__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
