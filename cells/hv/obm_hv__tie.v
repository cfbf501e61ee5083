// obm_hv__tie functional model

`timescale 1ns / 1ps

module obm_hv__tie (
    output HI,
    output LO
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    // Drive the constants
    assign HI = 1'b1;
    assign LO = 1'b0;

endmodule
