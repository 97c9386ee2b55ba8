// Dual-rail XOR2

`timescale 1ns / 1ps

module ovr_dxor2_1 (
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
  assign Y_T = (A_T & B_F) | (A_F & B_T);
  assign Y_F = (A_T & B_T) | (A_F & B_F);

  // Delays from lib/ovrail__tt_025C_1v80.lib at 0.12 ns and 0.0045 pF, written by ovrail.char
  specify
    (A_T => Y_T) = (0.2320, 0.2636);
    (A_F => Y_T) = (0.2594, 0.2889);
    (B_T => Y_T) = (0.2644, 0.2968);
    (B_F => Y_T) = (0.2424, 0.2748);
    (A_T => Y_F) = (0.2928, 0.3091);
    (A_F => Y_F) = (0.2694, 0.2955);
    (B_T => Y_F) = (0.3029, 0.3197);
    (B_F => Y_F) = (0.2802, 0.3072);
  endspecify

endmodule
