// isolo_1: isolation clamp in the VPWR domain, X = A AND NOT ISO (X held low while ISO = 1).
// Behavioural model (Vuscel). Power ports only with USE_POWER_PINS.
`timescale 1ns/1ps
`default_nettype none
module isolo_1 (
    input  wire A,
    input  wire ISO,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    wire x_int = A & ~ISO;
`ifdef USE_POWER_PINS
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign X = pwrgood ? x_int : 1'bx;
`else
    assign X = x_int;
`endif
endmodule
`default_nettype wire
