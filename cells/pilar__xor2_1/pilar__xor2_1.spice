* pilar__xor2_1: Four-NAND XOR: n = !(A.B), p = !(A.n), q = !(B.n), X = !(p.q).
* nmos 0.42 um, pmos 0.69 um (every stage a NAND2: one pmos up, two nmos down).
* XMI1: nmos held off (gate VGND) between p and q: the two NAND pairs share one diffusion.
.subckt pilar__xor2_1 A B X VPWR VGND VPB VNB
XMN1a n A 1s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1b 1s B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1a n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP1b n B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMN2a p n 2s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2b 2s A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2a p n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP2b p A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMN3a q n 3s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3b 3s B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3a q n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP3b q B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMN4a X q 4s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4b 4s p VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4a X q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP4b X p VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMI1 p VGND q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
