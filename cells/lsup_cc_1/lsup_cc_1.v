// lsup_cc_1: behavioural model of a VDDL (0.5 V) -> VPWR (1.8 V) up-shifter
// X = A
`timescale 1ns/1ps
`celldefine
module lsup_cc_1 (A, X
`ifdef USE_POWER_PINS
  , VDDL, VPWR, VGND, VPB, VNB
`endif
  );
  input  A;
  output X;
`ifdef USE_POWER_PINS
  inout  VDDL;
  inout  VPWR;
  inout  VGND;
  inout  VPB;
  inout  VNB;
`endif
  assign X = A;
endmodule
`endcelldefine
