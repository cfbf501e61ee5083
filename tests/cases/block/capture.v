// Flops of which only capture_0 and capture_3 take D from an obm_hv identity bit

module idcap (CLK, RST, Q);
    input CLK;
    input RST;
    output [5:0] Q;

    wire [2:0] bit_value;
    wire inverted;

    obm_hv__pufbit_1 bit_0 (.RST(RST), .Q(bit_value[0]));
    obm_hv__pufbit_1 bit_1 (.RST(RST), .Q(bit_value[1]));
    obm_hv__pufbit_1 bit_2 (.RST(RST), .Q());
    obm_hv__inv_1 invert (.A(RST), .Y(inverted));
    obm_hv__tgff_1 capture_0 (.CLK(CLK), .D(bit_value[0]), .Q(Q[0]));
    obm_hv__tgff_1 capture_1 (.CLK(CLK), .D(inverted), .Q(Q[1]));
    obm_hv__tgff_1 capture_2 (.CLK(CLK), .D(RST), .Q(Q[2]));
    obm_lv__tgff_1 other_library (.CLK(CLK), .D(bit_value[1]), .Q(Q[3]));
    obm_hv__tgff_1 capture_3 (.CLK(CLK), .D(bit_value[1]), .Q(Q[4]));
    obm_hv__tgff_1 capture_4 (.CLK(CLK), .D(), .Q(Q[5]));
endmodule
