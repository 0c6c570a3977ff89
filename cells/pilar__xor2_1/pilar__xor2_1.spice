* pilar__xor2_1: X = A ^ B. Input inverters Ab, Bb; core: nmos (A.B)|(Ab.Bb), pmos (A|B)&(Ab|Bb).
* nmos 0.36 um, pmos 0.69 um everywhere (sized for equal rise and fall, reports/logic.md);
* nmos below 0.42 um in a standard cell is the kit's special_nfet_01v8 (what Magic extracts)
.subckt pilar__xor2_1 A B X VPWR VGND VPB VNB
XMNA Ab A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPA Ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMNB Bb B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPB Bb B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMNc1 X Bb cs1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNc2 cs1 Ab VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNc3 VGND B cs2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNc4 cs2 A X VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPc1 m Bb X VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMPc2 X Ab m VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMPc3 m B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMPc4 VPWR A m VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
.ends
