// pilar_macro_top: the register macro pilar_regs4x8 placed as a block macro among a few PILAR
// cells (flows/macro_block/, pilar/macro/inblock.py). Hand-written, structural: it proves the
// macro's LEF (pins, OBS, power straps) in OpenROAD and the merged GDS in DRC and LVS; it is not
// meant to be a useful design.
//
// Macro pins used, chosen across the whole width of both edges (LEF x in um from the macro's
// origin), so that the block router reaches pins at the left end, the middle and the right end:
//   inputs (bottom edge), each driven from a top-level port through one of our cells:
//     D0    (x 8.59)   buf_2 from d0_in     data bit 0, the leftmost input pin
//     WE    (x 35.27)  buf_2 from we_in     the write strobe
//     A0    (x 46.31)  inv_1 from a0n_in    word address bit 0 (an inverter: both gates used)
//     D7    (x 77.59)  buf_2 from d7_in     data bit 7, the rightmost data pin
//   outputs (top edge), each read by one of our cells onto a top-level port:
//     Q0_0  (x 5.83)   buf_2 -> q00_out     the leftmost output pin
//     EQ    (x 41.71)  buf_2 -> eq_out      word 0 == word 1
//     GT    (x 43.55)  inv_1 -> gtn_out     word 0 > word 1 (EQ's neighbour, two tracks apart)
//     PERR0 (x 52.75)  inv_1 -> perr0n_out  word 0's parity check
//     Q1_7  (x 76.67)  buf_2 -> q17_out     word 1's bit 7, the rightmost output read
// Port names differ from the macro's pin names in more than case: SPICE (the extracted side of
// LVS) does not tell case apart.
// Tied by one pilar__conb_1 (the function stays meaningful: A1 = 0 writes word 0 or 1 by a0n_in,
// the two words EQ and GT compare; PINJ = 0 writes true parity, so PERR0 = 0 after a write):
//   A1 = 0, PINJ = 0, D4 D5 D6 = 0 (LO), D1 D2 D3 = 1 (HI); the tie nets reach the pins from x
//   18.71 to 84.95, one long net per tie output along the bottom edge.
// Left unconnected: every other output (Q0_1..Q0_7, Q1_0..Q1_6, Q2_*, Q3_*, PERR1..PERR3):
// the macro drives them and nothing outside reads them.
module pilar_macro_top (d0_in, d7_in, a0n_in, we_in, q00_out, q17_out, eq_out, gtn_out, perr0n_out);
  input d0_in, d7_in, a0n_in, we_in;
  output q00_out, q17_out, eq_out, gtn_out, perr0n_out;
  wire D0, D7, A0, WE, HI, LO, Q0_0, Q1_7, EQ, GT, PERR0;

  pilar__buf_2 u_d0 (.A(d0_in), .X(D0));
  pilar__buf_2 u_d7 (.A(d7_in), .X(D7));
  pilar__inv_1 u_a0 (.A(a0n_in), .Y(A0));
  pilar__buf_2 u_we (.A(we_in), .X(WE));
  pilar__conb_1 u_tie (.HI(HI), .LO(LO));

  pilar_regs4x8 u_regs (
    .D0(D0), .D1(HI), .D2(HI), .D3(HI), .D4(LO), .D5(LO), .D6(LO), .D7(D7),
    .A0(A0), .A1(LO), .WE(WE), .PINJ(LO),
    .Q0_0(Q0_0), .Q0_1(), .Q0_2(), .Q0_3(), .Q0_4(), .Q0_5(), .Q0_6(), .Q0_7(),
    .Q1_0(), .Q1_1(), .Q1_2(), .Q1_3(), .Q1_4(), .Q1_5(), .Q1_6(), .Q1_7(Q1_7),
    .Q2_0(), .Q2_1(), .Q2_2(), .Q2_3(), .Q2_4(), .Q2_5(), .Q2_6(), .Q2_7(),
    .Q3_0(), .Q3_1(), .Q3_2(), .Q3_3(), .Q3_4(), .Q3_5(), .Q3_6(), .Q3_7(),
    .PERR0(PERR0), .PERR1(), .PERR2(), .PERR3(), .EQ(EQ), .GT(GT));

  pilar__buf_2 u_q0_0 (.A(Q0_0), .X(q00_out));
  pilar__buf_2 u_q1_7 (.A(Q1_7), .X(q17_out));
  pilar__buf_2 u_eq (.A(EQ), .X(eq_out));
  pilar__inv_1 u_gt (.A(GT), .Y(gtn_out));
  pilar__inv_1 u_perr0 (.A(PERR0), .Y(perr0n_out));
endmodule
