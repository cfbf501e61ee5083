* obm_hv__tgff_1 schematic

* Widths are copied from obm_lv__tgff_1 by the rule table rules/lv272_to_hv407.toml,
* with a floor of 0.42 um, and every length is 0.50 um.

* Device ids follow Process Variation Aware D-Flip-Flop Design using
* Regression Analysis, Table I; a and b name the devices of one stack.
.subckt obm_hv__tgff_1 CLK D VGND VNB VPB VPWR Q
* first clock-buffer stage
Xmn8 clkb CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmp8 clkb CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
* second clock-buffer stage
Xmn9 clkd clkb VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmp9 clkd clkb VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
* input clocked inverter, open while CLK is low
Xmn1a x1n D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmn1b m1 clkb x1n VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmp1a x1p D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
Xmp1b m1 clkd x1p VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* master-latch inverter
Xmn2 m2 m1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmp2 m2 m1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
* master-latch clocked inverter, closing the loop while CLK is high
Xmn3a x3n m2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmn3b m1 clkd x3n VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmp3a x3p m2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
Xmp3b m1 clkb x3p VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* transmission gate, open while CLK is high
Xmn4 s1 clkd m2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmp4 s1 clkb m2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* slave-latch inverter
Xmn5 s2 s1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmp5 s2 s1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
* slave-latch clocked inverter, closing the loop while CLK is low
Xmn6a x6n s2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmn6b s1 clkb x6n VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xmp6a x6p s2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
Xmp6b s1 clkd x6p VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* output inverter
Xmn7 Q s2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
Xmp7 Q s2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends
