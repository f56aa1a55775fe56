// lsdn_1: down-shifter, A at VPWR level (1.8 V) -> X at VDDL level (0.5 V), X = A; output strength 1.
// Behavioural model (Vuscel). Power ports only with USE_POWER_PINS.
// The devices of the cell sit on VDDL/VGND only; VPWR and VPB are pass-through pins.
`timescale 1ns/1ps
`default_nettype none
module lsdn_1 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout  wire VDDL,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
`ifdef USE_POWER_PINS
    wire pwrgood = (VDDL === 1'b1) && (VGND === 1'b0);
    assign X = pwrgood ? A : 1'bx;
`else
    assign X = A;
`endif
endmodule
`default_nettype wire
