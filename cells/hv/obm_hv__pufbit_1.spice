* obm_hv__pufbit_1 schematic

* Widths are copied from obm_lv__pufbit_1 by the rule table rules/lv272_to_hv407.toml,
* with a floor of 0.42 um, and every length is 0.50 um.

* The a and b halves mirror each other. Only mismatch between them decides
* which node falls when RST is released.
.subckt obm_hv__pufbit_1 RST VGND VNB VPB VPWR Q
* reset inverter, two fingers that share rstb on the centre line
Xmn_rst_a rstb RST VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmn_rst_b rstb RST VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmp_rst_a rstb RST VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
Xmp_rst_b rstb RST VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
* precharge of both latch nodes to VPWR while RST is high
Xmp_pre_a a rstb VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
Xmp_pre_b b rstb VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* cross-coupled latch
Xmp_latch_a a b VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
Xmp_latch_b b a VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
Xmn_latch_a a b tail_a VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmn_latch_b b a tail_b VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* footers, open only after RST falls
Xmn_foot_a tail_a rstb VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmn_foot_b tail_b rstb VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* output inverter on a, and the same inverter on b as its dummy load
Xmn_out Q a VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmp_out Q a VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
Xmn_dummy dummy b VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmp_dummy dummy b VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
.ends
