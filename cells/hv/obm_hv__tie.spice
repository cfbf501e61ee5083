* obm_hv__tie schematic

* Widths are copied from obm_lv__tie by the rule table rules/lv272_to_hv407.toml,
* with a floor of 0.42 um, and every length is 0.50 um.
.subckt obm_hv__tie HI LO VGND VNB VPB VPWR
* drive HI high while LO is low
Xmp HI LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* drive LO low while HI is high
Xmn LO HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends
