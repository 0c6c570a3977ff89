* pilar__ce2_1: two-input C-element (inverting). Y = 1 when A = B = 0, 0 when A = B = 1.
.subckt pilar__ce2_1 A B Y VPWR VGND VPB VNB
XPB Y B pu VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPA pu A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XNB Y B pd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA pd A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
