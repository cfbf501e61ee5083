// The small idcap of source.v as OpenROAD writes it after routing, with fill, taps and supply ports

module idcap (CLK,
    RST,
    VGND,
    VPWR,
    Q);
 input CLK;
 input RST;
 inout VGND;
 inout VPWR;
 output [2:0] Q;

 wire rst_buffered;
 wire rst_n;
 wire [1:0] bit_value;

 obm_hv__fill_2 FILLER_0_10 ();
 obm_hv__fill_1 FILLER_1_4 ();
 obm_hv__tap TAP_TAPCELL_ROW_0_0 ();
 obm_hv__tap TAP_TAPCELL_ROW_1_1 ();
 obm_hv__pufbit_1 bit_0 (.Q(bit_value[0]),
    .RST(rst_buffered));
 obm_hv__pufbit_1 bit_1 (.Q(bit_value[1]),
    .RST(rst_buffered));
 obm_hv__tgff_1 capture_0 (.CLK(CLK),
    .D(bit_value[0]),
    .Q(Q[0]));
 obm_hv__tgff_1 capture_1 (.CLK(CLK),
    .D(bit_value[1]),
    .Q(Q[1]));
 obm_hv__inv_1 rst_drive (.A(rst_n),
    .Y(rst_buffered));
 obm_hv__inv_1 rst_invert (.A(RST),
    .Y(rst_n));
 obm_hv__tie tie_spare (.LO(Q[2]));
endmodule
