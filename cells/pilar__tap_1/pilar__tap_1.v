`timescale 1ns / 1ps
// pilar__tap_1: well tap, no logic.
module pilar__tap_1 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND
`endif
);
endmodule
