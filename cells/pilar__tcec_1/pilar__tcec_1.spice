* pilar__tcec_1: clocked three-input C-element, on only when CK = 0 and CKN = 1. The clock
* devices sit next to the output.
.subckt pilar__tcec_1 A B C CK CKN Y VPWR VGND VPB VNB
XPK Y CK pu1 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPC pu1 C pu2 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPB pu2 B pu3 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPA pu3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XNK Y CKN pd1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC pd1 C pd2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB pd2 B pd3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA pd3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
