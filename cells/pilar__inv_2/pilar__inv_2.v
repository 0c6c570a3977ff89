`timescale 1ns / 1ps
// pilar__inv_2: Y = ~A
module pilar__inv_2 (
    input A, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign Y = ~A;
endmodule
