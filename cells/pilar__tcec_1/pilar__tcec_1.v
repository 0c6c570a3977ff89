`timescale 1ns / 1ps
// pilar__tcec_1: clocked three-input C-element: pull-up needs CK = 0, pull-down CKN = 1.
module pilar__tcec_1 (
    input A, input B, input C, input CK, input CKN, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg y;
    always @* begin
        if (!A && !B && !C && !CK) y = 1'b1;
        else if (A && B && C && CKN) y = 1'b0;
    end
    assign Y = y;
endmodule
