// obm_lv__tgff_1 functional model

`timescale 1ns / 1ps

module obm_lv__tgff_1 (
    output reg Q,
    input      CLK,
    input      D
`ifdef USE_POWER_PINS
    ,
    inout      VPWR,
    inout      VGND,
    inout      VPB,
    inout      VNB
`endif
);

    // Capture D on the rising edge of CLK
    always @(posedge CLK)
        Q <= D;

endmodule
