// scldly_1: low-swing differential source-coupled delay stage on VPWR.
// X = A, X_N = ~A for a valid differential input (A_N = ~A); the analog cell swings
// about 0.45-0.55 V below VPWR, which this logic model represents as full 0/1 levels.
// An invalid input (A == A_N) gives X = X_N = x.
// Behavioural model (Vuscel). Power ports only with USE_POWER_PINS.
`timescale 1ns/1ps
`default_nettype none
module scldly_1 (
    input  wire A,
    input  wire A_N,
    output wire X,
    output wire X_N
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    wire valid = (A === ~A_N) && (A === 1'b0 || A === 1'b1);
`ifdef USE_POWER_PINS
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire pwrgood = 1'b1;
`endif
    assign X   = (pwrgood && valid) ? A  : 1'bx;
    assign X_N = (pwrgood && valid) ? ~A : 1'bx;
endmodule
`default_nettype wire
