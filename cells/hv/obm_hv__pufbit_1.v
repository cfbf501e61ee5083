// obm_hv__pufbit_1 functional model

`timescale 1ns / 1ps

// Q is 0 while RST is high. After RST falls, Q holds the bit that device
// mismatch gives this die, which no model of the cell can know. The
// parameter DIE_BIT stands in for that bit; set it per instance to model a
// die. Only the reset-release bench judges the cell itself.
module obm_hv__pufbit_1 #(
    parameter DIE_BIT = 1'b0
) (
    output Q,
    input  RST
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    // Hold Q low in reset and give the die's bit after release
    assign Q = RST ? 1'b0 : DIE_BIT;

endmodule
