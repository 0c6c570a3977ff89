`timescale 1ns / 1ps
// pilar__ce2_1: C-element. Y = 1 when A = B = 0, Y = 0 when A = B = 1, else holds.
module pilar__ce2_1 (
    input A, input B, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg y;
    always @* begin
        if (!A && !B) y = 1'b1;
        else if (A && B) y = 1'b0;
    end
    assign Y = y;
endmodule
