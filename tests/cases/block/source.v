// Small idcap of two identity bits, for the instance check tests

module idcap (CLK, RST, Q);
    input CLK;
    input RST;
    output [2:0] Q;

    wire [1:0] bit_value;
    wire rst_n;
    wire rst_buffered;

    obm_hv__inv_1 rst_invert (.A(RST), .Y(rst_n));
    obm_hv__inv_1 rst_drive (.A(rst_n), .Y(rst_buffered));
    obm_hv__pufbit_1 bit_0 (.RST(rst_buffered), .Q(bit_value[0]));
    obm_hv__pufbit_1 bit_1 (.RST(rst_buffered), .Q(bit_value[1]));
    obm_hv__tgff_1 capture_0 (.CLK(CLK), .D(bit_value[0]), .Q(Q[0]));
    obm_hv__tgff_1 capture_1 (.CLK(CLK), .D(bit_value[1]), .Q(Q[1]));
    obm_hv__tie tie_spare (.HI(), .LO(Q[2]));
endmodule
