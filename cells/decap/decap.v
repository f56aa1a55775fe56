// decap: double-height physical cell, decoupling capacitor between VPWR and VGND (32 fF). No logic.
// Behavioural model (Vuscel). Power ports only with USE_POWER_PINS.
`timescale 1ns/1ps
`default_nettype none
module decap (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule
`default_nettype wire
