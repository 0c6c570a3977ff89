* pilar__xnor2_2: Y = !(A ^ B). Input inverters Ab, Bb; XOR core on n; two-finger output inverter.
* nmos 0.36 um, pmos 0.69 um everywhere (sized for equal rise and fall, reports/logic.md);
* nmos below 0.42 um in a standard cell is the kit's special_nfet_01v8 (what Magic extracts)
.subckt pilar__xnor2_2 A B Y VPWR VGND VPB VNB
XMNA Ab A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPA Ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMNB Bb B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPB Bb B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMNc1 n Bb cs1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNc2 cs1 Ab VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNc3 VGND B cs2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNc4 cs2 A n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPc1 m Bb n VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMPc2 n Ab m VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMPc3 m B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMPc4 VPWR A m VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMNo1 Y n VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNo2 Y n VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPo1 Y n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XMPo2 Y n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
.ends
