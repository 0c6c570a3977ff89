`timescale 1ns / 1ps
// pilar__iscc_1: clocked ISC: the pull-up also needs CK = 0, the pull-down CKN = 1; else holds.
module pilar__iscc_1 (
    input C, input P, input N, input CK, input CKN, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg y;
    always @* begin
        if (!C && !P && !CK) y = 1'b1;
        else if (C && N && CKN) y = 1'b0;
    end
    assign Y = y;
endmodule
