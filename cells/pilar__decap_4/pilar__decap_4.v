`timescale 1ns / 1ps
// pilar__decap_4: decoupling capacitor, no logic.
module pilar__decap_4 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
endmodule
