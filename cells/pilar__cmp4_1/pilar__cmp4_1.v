`timescale 1ns / 1ps
// pilar__cmp4_1: 4-bit unsigned magnitude comparator, EQ = (A == B), GT = (A > B)
module pilar__cmp4_1 (
    input A0, input A1, input A2, input A3,
    input B0, input B1, input B2, input B3,
    output EQ, output GT
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    wire [3:0] a = {A3, A2, A1, A0};
    wire [3:0] b = {B3, B2, B1, B0};
    assign EQ = (a == b);
    assign GT = (a > b);
endmodule
