* pilar__fill_4: rails and nwell only, no devices.
.subckt pilar__fill_4 VPWR VGND VPB VNB
.ends
