// Dual-rail AND2

`timescale 1ns / 1ps

module ovr_dand2_1 (
    input  A_T,
    input  A_F,
    input  B_T,
    input  B_F,
    output Y_T,
    output Y_F
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

  // Each rail is a sum of complete minterms of the input rails
  assign Y_T = A_T & B_T;
  assign Y_F = (A_F & B_F) | (A_F & B_T) | (A_T & B_F);

  // Delays from lib/ovrail__tt_025C_1v80.lib at 0.12 ns and 0.0045 pF, written by ovrail.char
  specify
    (A_T => Y_T) = (0.2287, 0.2332);
    (B_T => Y_T) = (0.2382, 0.2440);
    (A_T => Y_F) = (0.2767, 0.2629);
    (A_F => Y_F) = (0.2545, 0.2540);
    (B_T => Y_F) = (0.2592, 0.2595);
    (B_F => Y_F) = (0.2918, 0.2759);
  endspecify

endmodule
