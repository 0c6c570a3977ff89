`timescale 1ns / 1ps
// pilar__cec_1: clocked C-element: pull-up needs CK = 0, pull-down CKN = 1; else holds.
module pilar__cec_1 (
    input A, input B, input CK, input CKN, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg y;
    always @* begin
        if (!A && !B && !CK) y = 1'b1;
        else if (A && B && CKN) y = 1'b0;
    end
    assign Y = y;
endmodule
