* pilar__xor3_1: X = A ^ B ^ C as two four-NAND XORs: n1 = !(A.B), p1 = !(A.n1), q1 = !(B.n1), P = !(p1.q1); n2 = !(P.C), p2 = !(P.n2), q2 = !(C.n2), X = !(p2.q2).
* nmos 0.42 um, pmos 0.69 um (every stage a NAND2: one pmos up, two nmos down); XMNka is the
* nmos next to the output.
* XMI1-3: nmos held off (gate VGND) between the four NAND pairs, which share one diffusion
* (left to right: the n1/p1 pair, the q1/P pair, the n2/p2 pair, the q2/X pair).
.subckt pilar__xor3_1 A B C X VPWR VGND VPB VNB
XMN1a n1 B 1s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1b 1s A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1a n1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP1b n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMN2a p1 n1 2s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2b 2s A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2a p1 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP2b p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMN3a q1 n1 3s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3b 3s B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3a q1 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP3b q1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMN4a P q1 4s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4b 4s p1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4a P q1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP4b P p1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMN5a n2 C 5s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5b 5s P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5a n2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP5b n2 P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMN6a p2 n2 6s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6b 6s P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6a p2 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP6b p2 P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMN7a q2 n2 7s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7b 7s C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7a q2 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP7b q2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMN8a X q2 8s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8b 8s p2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8a X q2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP8b X p2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMI1 p1 VGND q1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI2 P VGND n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI3 p2 VGND q2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
