* The port list runs past 80 characters and goes on after a + line, as Magic writes it
.subckt obm_lv__wide_cell INPUT_ALPHA INPUT_BRAVO INPUT_CHARLIE INPUT_DELTA INPUT_ECHO
+ OUTPUT_FOXTROT VGND VNB VPB VPWR
R0 INPUT_ALPHA OUTPUT_FOXTROT 1k
.ends
