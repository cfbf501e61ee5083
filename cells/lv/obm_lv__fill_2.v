// obm_lv__fill_2 functional model

`timescale 1ns / 1ps

// The cell fills 2 sites of a row and has no logic.
module obm_lv__fill_2 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);

endmodule
