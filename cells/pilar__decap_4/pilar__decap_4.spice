* pilar__decap_4: gate-oxide decoupling. nmos gate to VPWR over grounded source/drain, pmos gate
* to VGND over source/drain on VPWR; both gates L = 1.0 um.
.subckt pilar__decap_4 VPWR VGND VPB VNB
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=1.0
.ends
