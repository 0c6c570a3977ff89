* pilar__fill_8: rails and nwell only, no devices.
.subckt pilar__fill_8 VPWR VGND VPB VNB
.ends
