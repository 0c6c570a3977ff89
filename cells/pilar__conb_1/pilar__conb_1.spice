* pilar__conb_1: tie cell. The nmos pulls LO to VGND with its gate on HI; the pmos pulls HI to
* VPWR with its gate on LO. No gate is wired to a rail.
.subckt pilar__conb_1 HI LO VPWR VGND VPB VNB
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
