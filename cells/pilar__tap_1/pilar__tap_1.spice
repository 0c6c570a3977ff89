* pilar__tap_1: well tap. The n+ tap ties the nwell to VPWR and the p+ tap the substrate to
* VGND, so VPB is VPWR and VNB is VGND here; the cell has no devices.
.subckt pilar__tap_1 VPWR VGND
.ends
