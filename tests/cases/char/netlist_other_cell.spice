* The netlist holds the tie cell only, not obm_lv__inv_1
.subckt obm_lv__tie HI LO VGND VNB VPB VPWR
X0 LO VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 HI VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
