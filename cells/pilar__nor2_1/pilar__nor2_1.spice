* pilar__nor2_1: Y = !(A | B). Parallel nmos, series pmos (A next to Y).
.subckt pilar__nor2_1 A B Y VPWR VGND VPB VNB
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A pmid VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB pmid B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
