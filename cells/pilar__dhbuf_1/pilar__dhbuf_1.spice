* pilar__dhbuf_1: X = A on two rows. Input inverter in the bottom row, output inverter in the
* mirrored top row; the node n crosses the VPWR rail on met2.
.subckt pilar__dhbuf_1 A X VPWR VGND VPB VNB
XMN0 n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN1 X n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
