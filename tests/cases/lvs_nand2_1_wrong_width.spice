* Damaged schematic for pilar__nand2_1: the B nmos is 0.42 wide instead of 0.65.
* LVS must report a property error.
.subckt pilar__nand2_1 A B Y VPWR VGND VPB VNB
XMNA Y A nmid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB nmid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
