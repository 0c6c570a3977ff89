* pilar__xnor2_2: Four-NAND XOR: n = !(A.B), p = !(A.n), q = !(B.n), x = !(p.q); Y = !x by two inverter fingers.
* NAND stages: nmos 0.42 um, pmos 0.69 um (one pmos up, two nmos down); inverter: per finger one
* nmos 0.42 um and two pmos 0.69 um.
.subckt pilar__xnor2_2 A B Y VPWR VGND VPB VNB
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
XMN4a x q 4s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4b 4s p VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4a x q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP4b x p VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMN5a Y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5b Y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5a Y x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP5b Y x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP5c Y x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMP5d Y x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
.ends
