// pilar_block: a small hardened register with parity, the demonstration block of PILAR.
//
// - reg: eight pilar__dnulk_1 latches (DNU latch with keeper) hold d[7:0] and one pilar__dnul_1
//   holds the even parity of d, all transparent while g = 1 (hand-instantiated).
// - err = parity(q) ^ stored parity, sum = q[3:0] + q[7:4], and a few gates: synthesized by yosys
//   and abc onto the PILAR Liberty.
// - vote: the C-element family (ce2, cec, tcec, isc, iscc) votes on latch outputs and holds its
//   result while the inputs disagree; the clocked ones only update while g = 1. GATE_N is made by an
//   inverter and the gate is buffered to them by the double-height pilar__dhbuf_1.
// - by hand as well, the cells abc does not pick on its own here: the outputs' strong drivers
//   (inv_2, xor2_2, xnor2_2), ok (xnor2_1), the first parity stage (xor3_1) and the latches' gate
//   buffer (buf_2; no clock tree is built for 9 latches).
// - cmp: the 4-bit comparator pilar__cmp4_1 compares the stored nibbles, eq = (q[3:0] == q[7:4])
//   and gt = (q[3:0] > q[7:4]) (hand-instantiated; placed fixed at the left of row 2 by pnr.tcl).
// - id[1:0] is a constant (tie cell pilar__conb_1, mapped by yosys hilomap).
// Every hand instance leaves out the power pins: OpenROAD connects them (global_connect).
module pilar_block (
    input  wire       g,          // latch enable: transparent while 1
    input  wire [7:0] d,
    input  wire [2:0] a,          // voter inputs
    output wire [7:0] q,
    output wire       perr,       // parity error of the stored word
    output wire [4:0] sum,        // q[3:0] + q[7:4]
    output wire [4:0] vote,       // the C-elements' outputs (inverting, holding)
    output wire       qp_n,       // stored parity, inverted (inv_2)
    output wire       x01,        // q[0] ^ q[1] (xor2_2)
    output wire       xn23,       // !(q[2] ^ q[3]) (xnor2_2)
    output wire       ok,         // !perr (xnor2_1)
    output wire       eq,         // q[3:0] == q[7:4] (cmp4_1)
    output wire       gt,         // q[3:0] >  q[7:4] (cmp4_1)
    output wire [1:0] id          // constant 2'b01
);
    // ---- the register (hand instances) ----
    wire gl, d3, qp;
    pilar__buf_2 gtree (.A(g), .X(gl));                   // the latches' gate buffer
    pilar__xor3_1 p3 (.A(d[0]), .B(d[1]), .C(d[2]), .X(d3));
    wire pd = d3 ^ (^d[7:3]);     // parity of the data in (the rest synthesized)
    genvar i;
    generate for (i = 0; i < 8; i = i + 1) begin : bit_
        pilar__dnulk_1 lat (.D(d[i]), .GATE(gl), .Q(q[i]));
    end endgenerate
    pilar__dnul_1 par (.D(pd), .GATE(gl), .Q(qp));

    // ---- synthesized logic ----
    wire pq = ^q;
    assign perr = pq ^ qp;
    pilar__xnor2_1 okx (.A(pq), .B(qp), .Y(ok));
    assign sum = {1'b0, q[3:0]} + {1'b0, q[7:4]};
    assign id = 2'b01;

    // ---- C-element voters (hand instances) ----
    wire gb, gn;
    pilar__dhbuf_1 gbuf (.A(g), .X(gb));
    assign gn = ~gb;
    pilar__ce2_1  v0 (.A(a[0]), .B(a[1]), .Y(vote[0]));
    pilar__cec_1  v1 (.A(a[1]), .B(a[2]), .CK(gn), .CKN(gb), .Y(vote[1]));
    pilar__tcec_1 v2 (.A(a[0]), .B(a[1]), .C(a[2]), .CK(gn), .CKN(gb), .Y(vote[2]));
    pilar__isc_1  v3 (.C(a[2]), .P(q[0]), .N(q[1]), .Y(vote[3]));
    pilar__iscc_1 v4 (.C(a[0]), .P(q[2]), .N(q[3]), .CK(gn), .CKN(gb), .Y(vote[4]));

    // ---- output drivers (hand instances) ----
    pilar__inv_2   o0 (.A(qp), .Y(qp_n));
    pilar__xor2_2  o1 (.A(q[0]), .B(q[1]), .X(x01));
    pilar__xnor2_2 o2 (.A(q[2]), .B(q[3]), .Y(xn23));

    // ---- the stored nibbles compared (hand instance) ----
    pilar__cmp4_1 cmp (.A0(q[0]), .A1(q[1]), .A2(q[2]), .A3(q[3]),
                       .B0(q[4]), .B1(q[5]), .B2(q[6]), .B3(q[7]), .EQ(eq), .GT(gt));
endmodule
