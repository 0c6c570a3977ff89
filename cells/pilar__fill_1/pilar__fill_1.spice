* pilar__fill_1: rails and nwell only, no devices.
.subckt pilar__fill_1 VPWR VGND VPB VNB
.ends
