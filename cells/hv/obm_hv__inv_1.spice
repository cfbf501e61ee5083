* obm_hv__inv_1 schematic

* Widths are copied from obm_lv__inv_1 by the rule table rules/lv272_to_hv407.toml,
* with a floor of 0.42 um, and every length is 0.50 um.
.subckt obm_hv__inv_1 A VGND VNB VPB VPWR Y
* pull-down and pull-up
Xmn Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
Xmp Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends
