* obm_lv__pufbit_1 schematic

* The a and b halves mirror each other. Only mismatch between them decides
* which node falls when RST is released.
.subckt obm_lv__pufbit_1 RST VGND VNB VPB VPWR Q
* reset inverter, two fingers that share rstb on the centre line
Xmn_rst_a rstb RST VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmn_rst_b rstb RST VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmp_rst_a rstb RST VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xmp_rst_b rstb RST VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* precharge of both latch nodes to VPWR while RST is high
Xmp_pre_a a rstb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmp_pre_b b rstb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* cross-coupled latch
Xmp_latch_a a b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmp_latch_b b a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmn_latch_a a b tail_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmn_latch_b b a tail_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* footers, open only after RST falls
Xmn_foot_a tail_a rstb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmn_foot_b tail_b rstb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter on a, and the same inverter on b as its dummy load
Xmn_out Q a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmp_out Q a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xmn_dummy dummy b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmp_dummy dummy b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
