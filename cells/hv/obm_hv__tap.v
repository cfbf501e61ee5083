// obm_hv__tap functional model

`timescale 1ns / 1ps

// The cell ties the wells to the rails and has no logic.
module obm_hv__tap (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);

endmodule
