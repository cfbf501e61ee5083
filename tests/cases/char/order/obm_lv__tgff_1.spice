* Ports of obm_lv__tgff_1 for a test that simulates nothing
.subckt obm_lv__tgff_1 CLK D VGND VNB VPB VPWR Q
.ends
