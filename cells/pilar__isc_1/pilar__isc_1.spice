* pilar__isc_1: input-split C-element. Pull-up: pmos gated by C then P in series to VPWR;
* pull-down: nmos gated by C then N in series to VGND. Y = 1 when C = P = 0, 0 when C = N = 1.
.subckt pilar__isc_1 C P N Y VPWR VGND VPB VNB
XPC Y C pu VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XPP pu P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XNC Y C pd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNN pd N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
