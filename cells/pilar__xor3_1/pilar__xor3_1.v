`timescale 1ns / 1ps
// pilar__xor3_1: X = A ^ B ^ C
module pilar__xor3_1 (
    input A, input B, input C, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign X = A ^ B ^ C;
endmodule
