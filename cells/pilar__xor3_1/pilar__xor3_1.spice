* pilar__xor3_1: X = A ^ B ^ C. Stage 1: inverters Ab, Bb and an XOR core giving P = A ^ B; stage 2: inverters Pb, Cb and an XOR core giving X = P ^ C.
* nmos 0.36 um, pmos 0.69 um everywhere (sized for equal rise and fall, reports/logic.md);
* nmos below 0.42 um in a standard cell is the kit's special_nfet_01v8 (what Magic extracts)
.subckt pilar__xor3_1 A B C X VPWR VGND VPB VNB
XMNA Ab A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPA Ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMNB Bb B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPB Bb B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMNc1 P Bb cs1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNc2 cs1 Ab VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNc3 VGND B cs2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNc4 cs2 A P VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPc1 m1 Bb P VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMPc2 P Ab m1 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMPc3 m1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMPc4 VPWR A m1 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMNP Pb P VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPP Pb P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMNC Cb C VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPC Cb C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMNd1 X Cb ds1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNd2 ds1 Pb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNd3 VGND C ds2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNd4 ds2 P X VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPd1 m2 Cb X VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMPd2 X Pb m2 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMPd3 m2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMPd4 VPWR P m2 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
.ends
