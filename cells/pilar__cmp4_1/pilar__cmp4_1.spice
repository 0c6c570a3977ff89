* pilar__cmp4_1: 4-bit unsigned magnitude comparator, EQ = (A == B), GT = (A > B).
* Static CMOS, nmos 0.42 / pmos 0.69 (the gate-matrix template); inverters have two fingers.
*   per bit: An = !A, g = NOR(An, B) = A & !B, nl = NAND(An, B) = A | !B ("not less")
*   GT = g3 + nl3 g2 + nl3 nl2 (g1 + nl1 g0), two levels:
*     H01n = AOI21(nl1, g0; g1), G23n = AOI21(nl3, g2; g3), W23 = NAND(nl2, nl3),
*     GT = OAI21(W23, H01n; G23n)
*   EQ = NOR3(W01, W23, K), two pmos chains: W01 = NAND(nl0, nl1), K = NAND(Z01, Z23),
*     Z01 = NOR(g0, g1), Z23 = NOR(g2, g3)
* A tap column in the cell ties the bodies to VPWR / VGND: no VPB / VNB pins.
* Series devices are listed from the output towards the rail, in layout order.
.subckt pilar__cmp4_1 A0 A1 A2 A3 B0 B1 B2 B3 EQ GT VPWR VGND
* ---- bit 0
XN0a nl0 An0 s0a VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN0b s0a B0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0a nl0 An0 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XP0b nl0 B0 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XN0c An0 A0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN0d An0 A0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0c An0 A0 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XP0d An0 A0 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XN0e g0 An0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN0f g0 B0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0e g0 An0 t0 VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XP0f t0 B0 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
* ---- bit 1
XN1a nl1 An1 s1a VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1b s1a B1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1a nl1 An1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XP1b nl1 B1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XN1c An1 A1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1d An1 A1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1c An1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XP1d An1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XN1e g1 An1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1f g1 B1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1e g1 An1 t1 VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XP1f t1 B1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
* ---- bit 2
XN2a nl2 An2 s2a VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2b s2a B2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2a nl2 An2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XP2b nl2 B2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XN2c An2 A2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2d An2 A2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2c An2 A2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XP2d An2 A2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XN2e g2 An2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2f g2 B2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2e g2 An2 t2 VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XP2f t2 B2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
* ---- bit 3
XN3a nl3 An3 s3a VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3b s3a B3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3a nl3 An3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XP3b nl3 B3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XN3c An3 A3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3d An3 A3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3c An3 A3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XP3d An3 A3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XN3e g3 An3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3f g3 B3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3e g3 An3 t3 VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XP3f t3 B3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
* ---- GT = G23 + P23 H01 in two levels:
*   H01n = AOI21(nl1, g0; g1), G23n = AOI21(nl3, g2; g3), GT = OAI21(W23, H01n; G23n)
XNa1a H01n nl1 u1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa1b u1 g0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa1c H01n g1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa1a m1 nl1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPa1b m1 g0 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPa1c H01n g1 m1 VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XNa3a G23n nl3 u3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa3b u3 g2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa3c G23n g3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa3a m3 nl3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPa3b m3 g2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPa3c G23n g3 m3 VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XNo4a m4 W23 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNo4b m4 H01n VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNo4c GT G23n m4 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPo4a GT W23 u4 VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPo4b u4 H01n VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPo4c GT G23n VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
* ---- EQ: W01 = NAND(nl0, nl1), Z01 = NOR(g0, g1)
XNw01a W01 nl0 v01 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNw01b v01 nl1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPw01a W01 nl0 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPw01b W01 nl1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XNz01a Z01 g0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNz01b Z01 g1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPz01a Z01 g0 r01 VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPz01b r01 g1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
* W23 = NAND(nl2, nl3) (also P23n of GT), Z23 = NOR(g2, g3)
XNw23a W23 nl2 v23 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNw23b v23 nl3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPw23a W23 nl2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPw23b W23 nl3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XNz23a Z23 g2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNz23b Z23 g3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPz23a Z23 g2 r23 VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPz23b r23 g3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
* K = NAND(Z01, Z23), EQ = NOR3(W01, W23, K)
XNka K Z01 vk VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNkb vk Z23 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPka K Z01 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPkb K Z23 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XNeqa EQ W01 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNeqb EQ W23 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNeqc EQ K VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPeqa EQ W01 q1 VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPeqb q1 W23 q2 VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPeqc q2 K VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
* the NOR3's second pull-up chain (pmos only), in parallel with the first
XPeqd EQ W01 q3 VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPeqe q3 W23 q4 VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPeqf q4 K VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
.ends
