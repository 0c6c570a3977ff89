`timescale 1ns / 1ps
// pilar__buf_2: X = A
module pilar__buf_2 (
    input A, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign X = A;
endmodule
