`timescale 1ns / 1ps
// pilar__xor2_1: X = A ^ B
module pilar__xor2_1 (
    input A, input B, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign X = A ^ B;
endmodule
