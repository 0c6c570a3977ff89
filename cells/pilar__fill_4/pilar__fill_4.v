`timescale 1ns / 1ps
// pilar__fill_4: filler, no logic.
module pilar__fill_4 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
endmodule
