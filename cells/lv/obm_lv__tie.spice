* obm_lv__tie schematic

.subckt obm_lv__tie HI LO VGND VNB VPB VPWR
* drive HI high while LO is low
Xmp HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* drive LO low while HI is high
Xmn LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
