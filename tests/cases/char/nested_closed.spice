* The cell holds a nested subcircuit that ends, and the cell itself ends
.subckt obm_lv__inv_1 A VGND VNB VPB VPWR Y
.subckt half D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS half
X0 Y A VGND VNB half
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends obm_lv__inv_1
