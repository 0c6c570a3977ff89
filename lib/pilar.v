// PILAR functional models, joined from cells/<cell>/<cell>.v by pilar/views/verilog.py:
// do not edit. Define USE_POWER_PINS for the powered ports.
`timescale 1ns / 1ps

// pilar__tap_1: well tap, no logic.
module pilar__tap_1 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND
`endif
);
endmodule

// pilar__fill_1: filler, no logic.
module pilar__fill_1 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
endmodule

// pilar__fill_2: filler, no logic.
module pilar__fill_2 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
endmodule

// pilar__fill_4: filler, no logic.
module pilar__fill_4 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
endmodule

// pilar__fill_8: filler, no logic.
module pilar__fill_8 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
endmodule

// pilar__decap_4: decoupling capacitor, no logic.
module pilar__decap_4 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
endmodule

// pilar__conb_1: constant outputs HI = 1, LO = 0.
module pilar__conb_1 (
    output HI, output LO
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule

// pilar__inv_1: Y = ~A
module pilar__inv_1 (
    input A, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign Y = ~A;
endmodule

// pilar__inv_2: Y = ~A
module pilar__inv_2 (
    input A, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign Y = ~A;
endmodule

// pilar__buf_2: X = A
module pilar__buf_2 (
    input A, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign X = A;
endmodule

// pilar__nand2_1: Y = ~(A & B)
module pilar__nand2_1 (
    input A, input B, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign Y = ~(A & B);
endmodule

// pilar__nor2_1: Y = ~(A | B)
module pilar__nor2_1 (
    input A, input B, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign Y = ~(A | B);
endmodule

// pilar__dhbuf_1: X = A
module pilar__dhbuf_1 (
    input A, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign X = A;
endmodule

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

// pilar__dnul_1: DNU-tolerant latch, transparent while GATE = 1 (as sky130_fd_sc_hd__dlxtp).
module pilar__dnul_1 (
    input D, input GATE, output Q
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg q;
    always @* if (GATE) q = D;
    assign Q = q;
endmodule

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

// pilar__xor2_1: X = A ^ B
module pilar__xor2_1 (
    input A, input B, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign X = A ^ B;
endmodule

// pilar__xor2_2: X = A ^ B
module pilar__xor2_2 (
    input A, input B, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign X = A ^ B;
endmodule

// pilar__xnor2_1: Y = ~(A ^ B)
module pilar__xnor2_1 (
    input A, input B, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign Y = ~(A ^ B);
endmodule

// pilar__xnor2_2: Y = ~(A ^ B)
module pilar__xnor2_2 (
    input A, input B, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign Y = ~(A ^ B);
endmodule

// pilar__xor3_1: X = A ^ B ^ C
module pilar__xor3_1 (
    input A, input B, input C, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign X = A ^ B ^ C;
endmodule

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
