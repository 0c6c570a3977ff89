`timescale 1ns / 1ps
// pilar__dnulk_1: DNU-tolerant latch with output keeper, transparent while GATE = 1 (as sky130_fd_sc_hd__dlxtp).
module pilar__dnulk_1 (
    input D, input GATE, output Q
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg q;
    always @* if (GATE) q = D;
    assign Q = q;
endmodule
