// lsupiso_1: behavioural model of a VDDL (0.5 V) -> VPWR (1.8 V) up-shifter
// X = ISO ? 1'b0 : A (ISO=1 isolates: tail cut, X clamped low)
`timescale 1ns/1ps
`celldefine
module lsupiso_1 (A, ISO, X
`ifdef USE_POWER_PINS
  , VDDL, VPWR, VGND, VPB, VNB
`endif
  );
  input  A;
  input  ISO;
  output X;
`ifdef USE_POWER_PINS
  inout  VDDL;
  inout  VPWR;
  inout  VGND;
  inout  VPB;
  inout  VNB;
`endif
  assign X = ISO ? 1'b0 : A;
endmodule
`endcelldefine
