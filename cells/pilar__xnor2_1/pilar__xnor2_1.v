`timescale 1ns / 1ps
// pilar__xnor2_1: Y = ~(A ^ B)
module pilar__xnor2_1 (
    input A, input B, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign Y = ~(A ^ B);
endmodule
