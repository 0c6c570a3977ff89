`timescale 1ns / 1ps
// pilar__dhbuf_1: X = A
module pilar__dhbuf_1 (
    input A, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign X = A;
endmodule
