// obm_hv__fill_1 functional model

`timescale 1ns / 1ps

// The cell fills 1 site of a row and has no logic.
module obm_hv__fill_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);

endmodule
