* pilar__fill_2: rails and nwell only, no devices.
.subckt pilar__fill_2 VPWR VGND VPB VNB
.ends
