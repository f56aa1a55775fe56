// tap: double-height physical cell, well tap (ties VPB to VPWR and VNB to VGND). No logic.
// Behavioural model (Vuscel). Power ports only with USE_POWER_PINS.
`timescale 1ns/1ps
`default_nettype none
module tap (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND
`endif
);
endmodule
`default_nettype wire
