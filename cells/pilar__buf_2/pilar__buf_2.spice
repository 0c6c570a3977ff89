* pilar__buf_2: X = A. Input inverter (0.42/0.65) drives a two-finger output inverter.
.subckt pilar__buf_2 A X VPWR VGND VPB VNB
XMN_in n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_in n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN0 X n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 X n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 X n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 X n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
