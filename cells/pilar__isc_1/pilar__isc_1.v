`timescale 1ns / 1ps
// pilar__isc_1: input-split C-element. Y = 1 when C = P = 0, Y = 0 when C = N = 1, else holds.
module pilar__isc_1 (
    input C, input P, input N, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg y;
    always @* begin
        if (!C && !P) y = 1'b1;
        else if (C && N) y = 1'b0;
    end
    assign Y = y;
endmodule
