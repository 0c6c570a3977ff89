* pilar__cec_1: clocked two-input C-element, on only when CK = 0 and CKN = 1. The clock
* devices sit next to the output.
.subckt pilar__cec_1 A B CK CKN Y VPWR VGND VPB VNB
XPK Y CK pu1 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPB pu1 B pu2 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPA pu2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XNK Y CKN pd1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB pd1 B pd2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA pd2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
