* Clock-input case for the CLK capacitance testbench

* The gate of Xmn8 and Xmp8 is CLK, Xmp8 over a continuation line
.subckt obm_lv__tgff_1 CLK D VGND VNB VPB VPWR Q
Xmn8 clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmp8 clkb clk VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 mult=2
* CLK on a source, not a gate
Xmn4 s1 clkd CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmn9 clkd clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 CLK VGND 1.5e-17
Cw1 D CLK 2.5f
Cw2 D VGND 1e-15
.ends

* Another cell whose gate is CLK must not count
.subckt obm_lv__other CLK VGND VNB
Xmn1 y CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
