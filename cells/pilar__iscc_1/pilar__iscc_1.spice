* pilar__iscc_1: clocked ISC. The ISC plus a pmos gated by CK and an nmos gated by CKN, both
* next to the output: on only in hold (CK = 0, CKN = 1); off, the output is cut from the stacks.
.subckt pilar__iscc_1 C P N CK CKN Y VPWR VGND VPB VNB
XPK Y CK pu1 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPC pu1 C pu2 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPP pu2 P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XNK Y CKN pd1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC pd1 C pd2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNN pd2 N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
