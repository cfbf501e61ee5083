// obm_hv__inv_1 functional model

`timescale 1ns / 1ps

module obm_hv__inv_1 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    // Invert the input
    assign Y = ~A;

endmodule
