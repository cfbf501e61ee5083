* Stand-in netlist for the flop Liberty check tests, which stop before any simulation
.subckt obm_case__dff_1 CLK D Q VGND VNB VPB VPWR
.ends
